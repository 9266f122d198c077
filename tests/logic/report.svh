// ------------------------------------------------------------------
// report.svh    Case results against the list of known misses
// ------------------------------------------------------------------

// Included inside a bench module. A listed case that fails counts in
// failures but not in unlisted_failures. A listed case that passes or
// never runs counts in listed_passes, so the list has to stay true.

string known_reason [string];
bit    case_passed  [string];
int    failures          = 0;
int    unlisted_failures = 0;

// Names that start with the prefix belong to this bench, or every other
// name with keep_prefix clear.
task automatic load_known_misses(input string prefix, input bit keep_prefix);
  string path, line, name, reason;
  int    file, start, finish;
  if (!$value$plusargs("known_misses=%s", path)) path = "tests/logic/known_misses.txt";
  file = $fopen(path, "r");
  if (file == 0) $fatal(1, "cannot read the list of known misses %s", path);
  while ($fgets(line, file) > 0) begin
    start = 0;
    while (start < line.len() && (line[start] == " " || line[start] == "\t")) start++;
    if (start >= line.len() || line[start] == "#" || line[start] == "\n") continue;
    finish = start;
    while (finish < line.len() && line[finish] != " " && line[finish] != "\t" &&
           line[finish] != "\n") finish++;
    name = line.substr(start, finish - 1);
    while (finish < line.len() && (line[finish] == " " || line[finish] == "\t")) finish++;
    reason = (finish < line.len()) ? line.substr(finish, line.len() - 1) : "";
    while (reason.len() > 0 && (reason[reason.len() - 1] == "\n" || reason[reason.len() - 1] == " "))
      reason = reason.substr(0, reason.len() - 2);
    if (reason.len() == 0) $fatal(1, "known miss %s has no reason", name);
    if ((name.substr(0, prefix.len() - 1) == prefix) == keep_prefix) known_reason[name] = reason;
  end
  $fclose(file);
endtask

task automatic report(input bit pass, input string name, input string figures);
  if (case_passed.exists(name)) $fatal(1, "case name %s used twice", name);
  case_passed[name] = pass;
  $display("%s  %-28s %s", pass ? "PASS" : "FAIL", name, figures);
  if (!pass) begin
    failures++;
    if (!known_reason.exists(name)) unlisted_failures++;
  end
endtask

task automatic summarize();
  int    listed_passes;
  string outcome;
  listed_passes = 0;
  foreach (known_reason[name])
    if (!case_passed.exists(name) || case_passed[name]) begin
      listed_passes++;
      outcome = case_passed.exists(name) ? "passes" : "did not run";
      $display("listed miss %s %s", name, outcome);
    end
  $display("failures = %0d", failures);
  $display("unlisted_failures = %0d", unlisted_failures);
  $display("listed_passes = %0d", listed_passes);
  foreach (case_passed[name])
    if (!case_passed[name] && !known_reason.exists(name))
      $display("UNLISTED  %s", name);
  foreach (known_reason[name])
    if (case_passed.exists(name) && !case_passed[name])
      $display("MISS  %-28s %s", name, known_reason[name]);
endtask
