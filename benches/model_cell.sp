model_cell    read current of the bitcell against supply
* ----------------------------------------------------------------------------
* model_cell.sp    read current of the bitcell against supply
* ----------------------------------------------------------------------------
* benches/model.py fills in the @...@ fields.

.include @HEADER@
.include @NETLIST@
.include @STDCELL@

* ----------------------------------------------------------------------------
* Supply, bitlines and wordline
* ----------------------------------------------------------------------------
* Both bitlines are held at the supply through ammeters, the state at the
* wordline's rise, so the current into BL is the cell's read current.
Vdd   vdd   0 {vdd}
Vbl   vdd   bl  0
Vblb  vdd   blb 0
Vwl   wl_in 0 0
XBWL  wlb   wl_in vdd 0 sg13g2_buf_1
Xwl   wlb   wl vdd 0 wldrv
CWwl  wl    0 9.6f

* ----------------------------------------------------------------------------
* Cell under test, holding 0
* ----------------------------------------------------------------------------
Xcell bl blb wl q qb vdd 0 bitcell
.nodeset v(q)=0 v(qb)={vdd}

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
* A DC sweep needs no integration settings. A 10 mV step is well inside
* the model's interpolation error.
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc Vdd 0.88 1.34 0.01
wrdata @WAVES@ v(q) i(Vbl) i(Vblb)
.endc

.end
