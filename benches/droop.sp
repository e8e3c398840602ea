figmar lumped column against the drawn column, leakage droop
* ----------------------------------------------------------------------------
* droop.sp    high-bitline droop, lumped and drawn column
* ----------------------------------------------------------------------------

.include $ROOT/netlist/column_lumped.spice

* ----------------------------------------------------------------------------
* Simulator settings
* ----------------------------------------------------------------------------
* Gear integration with reltol=1e-5 in place of the project's 1e-4, because
* the droop at ss, 100 C is about 0.2 mV. A 50 ps step cap moved the droops
* by less than 0.1% against a reference with a 5 ps cap.
.option method=gear reltol=1e-5

* ----------------------------------------------------------------------------
* Supplies and strobes
* ----------------------------------------------------------------------------
* Kit buffers hold every wordline, write select, mux select and SAE idle.
* PREB releases the precharge at 2 ns, and both columns then float for 20 ns.
* PREB's edge lifts both high bitlines, by 38 to 50 mV, and the off precharge
* device then discharges each at a rate set by its lift, so the two lifts
* are printed beside the droops.
Vdd    vdd    0 {vdd}
Vdda   vdda   0 {vdd}
Vpre   prein  0 PWL(0 0 2n 0 2.05n {vdd})
Vlow   lowin  0 0
Vhigh  highin 0 {vdd}
XBPRE  preb   prein  vdd 0 sg13g2_buf_8
XBWL   wl     lowin  vdd 0 sg13g2_buf_4
XBWS   wsel   lowin  vdd 0 sg13g2_buf_2
XBS    s      lowin  vdd 0 sg13g2_buf_2
XBSB   sb     highin vdd 0 sg13g2_buf_2
XBSAE  sae    lowin  vdd 0 sg13g2_buf_4
XBDW   dw     lowin  vdd 0 sg13g2_buf_2
XBDWB  dwb    highin vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Lumped slice
* ----------------------------------------------------------------------------
Xlump0 bll0 blbl0 wl wl vdda 0 column_lumped
Xlump1 bll1 blbl1 wl wl vdda 0 column_lumped
Xprel0 bll0 blbl0 preb vdda precharge
Xprel1 bll1 blbl1 preb vdda precharge
Xwdl0  bll0 blbl0 dw dwb wsel 0 wdrv
Xwdl1  bll1 blbl1 dw dwb wsel 0 wdrv
Xmuxl  bll0 blbl0 bll1 blbl1 s sb s sb sbll sblbl vdd 0 colmux
Xsal   sbll sblbl sae preb sol sobl vdd 0 senseamp
CWsbll  sbll  0 6.0f
CWsblbl sblbl 0 6.0f
CWsol   sol   0 1.2f
CWsobl  sobl  0 1.2f


* ----------------------------------------------------------------------------
* Drawn slice
* ----------------------------------------------------------------------------
Xfull wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ preb wsel wsel s sb s sb sae dw dwb sof sobf vdd vdda 0 slice
CWsof  sof  0 1.2f
CWsobf sobf 0 1.2f

* ----------------------------------------------------------------------------
* State
* ----------------------------------------------------------------------------
* Row 0 of column 0 holds 0 and rows 1 to 15 hold 1, so fifteen cells leak
* onto BLB, the bitline that must stay high; the lumped column alike.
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

* ----------------------------------------------------------------------------
* Droop
* ----------------------------------------------------------------------------
.save v(vdd) v(preb) v(blbl0) v(xfull.blb0)
.tran 10p 25n 0 50p

.control
option numdgt=7
run

* Measures keep about seven digits, too coarse for a 0.1 mV droop on a 1 V
* bitline, so they are taken on BLB - VDD in mV. The window opens 1 ns after
* PREB has risen.
meas tran supply find v(vdd) at=1n
let threshold = supply / 2
meas tran t_preb when v(preb)=threshold rise=1
let t_start = t_preb + 1n
let t_stop = t_start + 20n
let blb_lumped_mv = 1e3 * (v(blbl0) - v(vdd))
let blb_full_mv = 1e3 * (v(xfull.blb0) - v(vdd))
meas tran start_lumped find blb_lumped_mv at=t_start
meas tran stop_lumped  find blb_lumped_mv at=t_stop
meas tran start_full   find blb_full_mv   at=t_start
meas tran stop_full    find blb_full_mv   at=t_stop
let droop_lumped_mv = start_lumped - stop_lumped
let droop_full_mv = start_full - stop_full
let droop_error_pct = 100 * abs(droop_lumped_mv - droop_full_mv) / droop_full_mv
echo "lift_lumped_mv = $&start_lumped"
echo "lift_full_mv = $&start_full"
echo "droop_lumped_mv = $&droop_lumped_mv"
echo "droop_full_mv = $&droop_full_mv"
echo "droop_error_pct = $&droop_error_pct"
.endc

.end
