* ------------------------------------------------------------------
* delay_line.spice    Starved delay line with taps, and the replica path
* ------------------------------------------------------------------

* ---------------------------------------------------------------- line
* The lead cell gives cell 1 a cell-driven edge, as every later cell has.
* It carries a replica mux, as the replica's lead cell does, so the two
* lead cells are equal and the master differs from the replica by its
* cells alone. Cell 17 is a dummy, so tap 16 carries the same load as
* every other tap.
.subckt delay_line in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vn vp vdd vss
xlead       in     lead   vn vp vdd vss delay_cell
xlead_load  lead   lead_copy  vdd vss replica_mux
x1    lead   tap1   vn vp vdd vss delay_cell
x2    tap1   tap2   vn vp vdd vss delay_cell
x3    tap2   tap3   vn vp vdd vss delay_cell
x4    tap3   tap4   vn vp vdd vss delay_cell
x5    tap4   tap5   vn vp vdd vss delay_cell
x6    tap5   tap6   vn vp vdd vss delay_cell
x7    tap6   tap7   vn vp vdd vss delay_cell
x8    tap7   tap8   vn vp vdd vss delay_cell
x9    tap8   tap9   vn vp vdd vss delay_cell
x10   tap9   tap10  vn vp vdd vss delay_cell
x11   tap10  tap11  vn vp vdd vss delay_cell
x12   tap11  tap12  vn vp vdd vss delay_cell
x13   tap12  tap13  vn vp vdd vss delay_cell
x14   tap13  tap14  vn vp vdd vss delay_cell
x15   tap14  tap15  vn vp vdd vss delay_cell
x16   tap15  tap16  vn vp vdd vss delay_cell
x17   tap16  tail   vn vp vdd vss delay_cell
.ends delay_line

* ---------------------------------------------------------------- replica
* The lead cell drives the replica mux and a dummy cell, as a line cell
* drives its tap and the next cell, so the replica differs from tap C of a
* line by exactly C cells.
.subckt replica_line in out vn vp vdd vss
xlead   in     lead   vn vp vdd vss delay_cell
xdummy  lead   tail   vn vp vdd vss delay_cell
xmux    lead   out    vdd vss replica_mux
.ends replica_line
