figmar lumped column against the full 16-cell column
* ----------------------------------------------------------------------------
* column.sp    lumped and full column on one read path
* ----------------------------------------------------------------------------

.include $ROOT/benches/read_path.spice
.include $ROOT/netlist/column_lumped.spice

* ----------------------------------------------------------------------------
* Simulator settings
* ----------------------------------------------------------------------------
* Gear integration, reltol=1e-5 in place of the project's 1e-4, and a 20 ps
* step cap. Against a reference with a 2 ps cap at tt, at ff and at ss,
* 100 C, these kept the splits within 0.9 mV and SAE within 3 ps, at a fifth
* of its run time (schematic slice). At reltol=1e-4 the splits grew by 4.5 to
* 6 mV and SAE came 8 ps late, although the error figure barely moved.
.option method=gear reltol=1e-5

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
* The previous cycle was idle with every address bit high. CE and the
* address change 0.5 ns before the CLK rise at 1 ns, so word 0 is read.
Vdd    vdd    0 {vdd}
Vdda   vdda   0 {vdd}
Vclk   clkin  0 PWL(0 0 1n 0 1.05n {vdd})
Vce    cein   0 PWL(0 0 0.5n 0 0.55n {vdd})
Vwe    wein   0 0
Va4    a4in   0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0)
Va3    a3in   0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0)
Va2    a2in   0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0)
Va1    a1in   0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0)
Va0    a0in   0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0)
Vscr   scrin  0 0
Vdi    dipin  0 0

Xrp clkin cein wein a4in a3in a2in a1in a0in scrin
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ preb wsel0 wsel1 s0 s0b s1 s1b sae qen vdd 0 read_path

XBDI di dipin vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Lumped slice
* ----------------------------------------------------------------------------
* The lumped cells sit on wl1, which stays low.
Xlump0 bll0 blbl0 wl0 wl1 vdda 0 column_lumped
Xlump1 bll1 blbl1 wl0 wl1 vdda 0 column_lumped
Xprel0 bll0 blbl0 preb vdda precharge
Xprel1 bll1 blbl1 preb vdda precharge
Xwdl0  bll0 blbl0 dwl dwbl wsel0 0 wdrv
Xwdl1  bll1 blbl1 dwl dwbl wsel1 0 wdrv
Xmuxl  bll0 blbl0 bll1 blbl1 s0 s0b s1 s1b sbll sblbl vdd 0 colmux
Xsal   sbll sblbl sae preb sol sobl vdd 0 senseamp

* sense-node wire of the drawn slice (extraction, 5.98 and 6.07 fF), which
* the full slice carries in its own netlist
CWsbll  sbll  0 6.0f
CWsblbl sblbl 0 6.0f

Xdinl  di dwl dwbl vdd 0 datain
Xdoutl sol sobl qen ql vdd 0 dout
XQLl   qloadl ql vdd 0 sg13g2_inv_1
CQLl   ql 0 10f

* ----------------------------------------------------------------------------
* Full slice
* ----------------------------------------------------------------------------
Xfull wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ preb wsel0 wsel1 s0 s0b s1 s1b sae dwf dwbf sof sobf vdd vdda 0 slice

Xdinf  di dwf dwbf vdd 0 datain
Xdoutf sof sobf qen qf vdd 0 dout
XQLf   qloadf qf vdd 0 sg13g2_inv_1
CQLf   qf 0 10f

* ----------------------------------------------------------------------------
* Wire and wordline loads
* ----------------------------------------------------------------------------
* Both slices get the bit level's 6 um of wire at their data and sense
* outputs. read_path loads its strobes with seven other slices, so they see
* nine here, which slows both columns alike.
CWdwl  dwl  0 1.2f
CWdwbl dwbl 0 1.2f
CWsol  sol  0 1.2f
CWsobl sobl 0 1.2f
CWdwf  dwf  0 1.2f
CWdwbf dwbf 0 1.2f
CWsof  sof  0 1.2f
CWsobf sobf 0 1.2f

* wordline 0 carries four cells of the two slices and twelve more
Xwc0  vdda vdda wl0 wq0  wqb0  vdda 0 bitcell
Xwc1  vdda vdda wl0 wq1  wqb1  vdda 0 bitcell
Xwc2  vdda vdda wl0 wq2  wqb2  vdda 0 bitcell
Xwc3  vdda vdda wl0 wq3  wqb3  vdda 0 bitcell
Xwc4  vdda vdda wl0 wq4  wqb4  vdda 0 bitcell
Xwc5  vdda vdda wl0 wq5  wqb5  vdda 0 bitcell
Xwc6  vdda vdda wl0 wq6  wqb6  vdda 0 bitcell
Xwc7  vdda vdda wl0 wq7  wqb7  vdda 0 bitcell
Xwc8  vdda vdda wl0 wq8  wqb8  vdda 0 bitcell
Xwc9  vdda vdda wl0 wq9  wqb9  vdda 0 bitcell
Xwc10 vdda vdda wl0 wq10 wqb10 vdda 0 bitcell
Xwc11 vdda vdda wl0 wq11 wqb11 vdda 0 bitcell

* ----------------------------------------------------------------------------
* State
* ----------------------------------------------------------------------------
* The cell read holds 0 and every other cell of column 0 holds 1, so the
* fifteen leak onto BLB, the bitline that must stay high. Column 1 holds the
* opposite data.
.ic v(xlump0.q)=0 v(xlump0.qb)={vdd} v(xlump0.qx)={vdd} v(xlump0.qbx)=0
.ic v(xlump1.q)={vdd} v(xlump1.qb)=0 v(xlump1.qx)=0 v(xlump1.qbx)={vdd}

.ic v(xfull.q0_0)=0      v(xfull.qb0_0)={vdd}  v(xfull.q1_0)={vdd}  v(xfull.qb1_0)=0
.ic v(xfull.q0_1)={vdd}  v(xfull.qb0_1)=0      v(xfull.q1_1)=0      v(xfull.qb1_1)={vdd}
.ic v(xfull.q0_2)={vdd}  v(xfull.qb0_2)=0      v(xfull.q1_2)=0      v(xfull.qb1_2)={vdd}
.ic v(xfull.q0_3)={vdd}  v(xfull.qb0_3)=0      v(xfull.q1_3)=0      v(xfull.qb1_3)={vdd}
.ic v(xfull.q0_4)={vdd}  v(xfull.qb0_4)=0      v(xfull.q1_4)=0      v(xfull.qb1_4)={vdd}
.ic v(xfull.q0_5)={vdd}  v(xfull.qb0_5)=0      v(xfull.q1_5)=0      v(xfull.qb1_5)={vdd}
.ic v(xfull.q0_6)={vdd}  v(xfull.qb0_6)=0      v(xfull.q1_6)=0      v(xfull.qb1_6)={vdd}
.ic v(xfull.q0_7)={vdd}  v(xfull.qb0_7)=0      v(xfull.q1_7)=0      v(xfull.qb1_7)={vdd}
.ic v(xfull.q0_8)={vdd}  v(xfull.qb0_8)=0      v(xfull.q1_8)=0      v(xfull.qb1_8)={vdd}
.ic v(xfull.q0_9)={vdd}  v(xfull.qb0_9)=0      v(xfull.q1_9)=0      v(xfull.qb1_9)={vdd}
.ic v(xfull.q0_10)={vdd} v(xfull.qb0_10)=0     v(xfull.q1_10)=0     v(xfull.qb1_10)={vdd}
.ic v(xfull.q0_11)={vdd} v(xfull.qb0_11)=0     v(xfull.q1_11)=0     v(xfull.qb1_11)={vdd}
.ic v(xfull.q0_12)={vdd} v(xfull.qb0_12)=0     v(xfull.q1_12)=0     v(xfull.qb1_12)={vdd}
.ic v(xfull.q0_13)={vdd} v(xfull.qb0_13)=0     v(xfull.q1_13)=0     v(xfull.qb1_13)={vdd}
.ic v(xfull.q0_14)={vdd} v(xfull.qb0_14)=0     v(xfull.q1_14)=0     v(xfull.qb1_14)={vdd}
.ic v(xfull.q0_15)={vdd} v(xfull.qb0_15)=0     v(xfull.q1_15)=0     v(xfull.qb1_15)={vdd}

.ic v(wq0)=0      v(wqb0)={vdd}  v(wq1)={vdd}  v(wqb1)=0      v(wq2)=0      v(wqb2)={vdd}
.ic v(wq3)={vdd}  v(wqb3)=0      v(wq4)=0      v(wqb4)={vdd}  v(wq5)={vdd}  v(wqb5)=0
.ic v(wq6)=0      v(wqb6)={vdd}  v(wq7)={vdd}  v(wqb7)=0      v(wq8)=0      v(wqb8)={vdd}
.ic v(wq9)={vdd}  v(wqb9)=0      v(wq10)=0     v(wqb10)={vdd} v(wq11)={vdd} v(wqb11)=0

.ic v(xrp.xrce.s)=0      v(xrp.xrce.sb)={vdd} v(xrp.xrwe.s)=0      v(xrp.xrwe.sb)={vdd}
.ic v(xrp.xra4.s)={vdd}  v(xrp.xra4.sb)=0     v(xrp.xra3.s)={vdd}  v(xrp.xra3.sb)=0
.ic v(xrp.xra2.s)={vdd}  v(xrp.xra2.sb)=0     v(xrp.xra1.s)={vdd}  v(xrp.xra1.sb)=0
.ic v(xrp.xra0.s)={vdd}  v(xrp.xra0.sb)=0
.ic v(xdoutl.x)=0 v(xdoutl.xb)={vdd} v(xdoutf.x)=0 v(xdoutf.xb)={vdd}

* ----------------------------------------------------------------------------
* Read
* ----------------------------------------------------------------------------
.save v(vdd) v(sae) v(preb) v(ql) v(qf)
+ v(sbll) v(sblbl) v(xfull.sbl) v(xfull.sblb)
+ v(bll0) v(blbl0) v(xfull.bl0) v(xfull.blb0)
.tran 2p 4.6n 0 20p

.control
option numdgt=7
run

* split at the sense inputs, SBLB - SBL, at the 50% point of SAE
meas tran supply find v(vdd) at=0.5n
let threshold = supply / 2
meas tran t_sae when v(sae)=threshold rise=1
meas tran sbl_lumped  find v(sbll)        at=t_sae
meas tran sblb_lumped find v(sblbl)       at=t_sae
meas tran sbl_full    find v(xfull.sbl)   at=t_sae
meas tran sblb_full   find v(xfull.sblb)  at=t_sae
let split_lumped_mv = 1e3 * (sblb_lumped - sbl_lumped)
let split_full_mv = 1e3 * (sblb_full - sbl_full)
let split_error_pct = 100 * abs(split_lumped_mv - split_full_mv) / split_full_mv
echo "split_lumped_mv = $&split_lumped_mv"
echo "split_full_mv = $&split_full_mv"
echo "split_error_pct = $&split_error_pct"

.endc

.end
