figmar slice read split on the drawn slice
* ----------------------------------------------------------------------------
* slice_read.sp    bitline split of one read on the slice alone
* ----------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Simulator settings
* ----------------------------------------------------------------------------
* Gear integration, reltol=1e-4 and a 5 ps step cap. Against reltol=1e-5 with
* a 1 ps cap at ff, t_split_ns moves by 0.1 ps at a third of the run time.
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
* The precharge is released at 1 ns and wordline 0 rises at 1.2 ns, with
* the mux open on column 0 throughout. SAE stays low, so the split is
* measured before the latch fires. The write path is tied off.
Vdd    vdd    0 {vdd}
Vdda   vdda   0 {vdd}
Vpreb  prebin 0 PWL(0 0 1n 0 1.05n {vdd})
Vwl0   wl0in  0 PWL(0 0 1.2n 0 1.25n {vdd})
Vhigh  highin 0 {vdd}
Vlow   lowin  0 0

XBPREB preb  prebin vdd 0 sg13g2_buf_4
XBWL0  wl0   wl0in  vdd 0 sg13g2_buf_4
XBWLX  wlx   lowin  vdd 0 sg13g2_buf_4
XBS0   s0    highin vdd 0 sg13g2_buf_4
XBS0B  s0b   lowin  vdd 0 sg13g2_buf_4
XBS1   s1    lowin  vdd 0 sg13g2_buf_4
XBS1B  s1b   highin vdd 0 sg13g2_buf_4
XBSAE  sae   lowin  vdd 0 sg13g2_buf_4
XBWS0  wsel0 lowin  vdd 0 sg13g2_buf_4
XBWS1  wsel1 lowin  vdd 0 sg13g2_buf_4
XBDW   dw    highin vdd 0 sg13g2_buf_4
XBDWB  dwb   highin vdd 0 sg13g2_buf_4

* ----------------------------------------------------------------------------
* Slice
* ----------------------------------------------------------------------------
Xdut wl0 wlx wlx wlx wlx wlx wlx wlx wlx wlx wlx wlx wlx wlx wlx wlx
+ preb wsel0 wsel1 s0 s0b s1 s1b sae dw dwb so sob vdd vdda 0 slice

* dout input and wire
CSO  so  0 2f
CSOB sob 0 2f

* ----------------------------------------------------------------------------
* State
* ----------------------------------------------------------------------------
* The cell read holds 0 and the other fifteen of column 0 hold 1, so their
* access leakage pulls on BLB, the bitline that must stay high. Column 1
* holds 1 throughout.
.ic v(xdut.q0_0)=0      v(xdut.qb0_0)={vdd}  v(xdut.q1_0)={vdd}  v(xdut.qb1_0)=0
.ic v(xdut.q0_1)={vdd}  v(xdut.qb0_1)=0      v(xdut.q1_1)={vdd}  v(xdut.qb1_1)=0
.ic v(xdut.q0_2)={vdd}  v(xdut.qb0_2)=0      v(xdut.q1_2)={vdd}  v(xdut.qb1_2)=0
.ic v(xdut.q0_3)={vdd}  v(xdut.qb0_3)=0      v(xdut.q1_3)={vdd}  v(xdut.qb1_3)=0
.ic v(xdut.q0_4)={vdd}  v(xdut.qb0_4)=0      v(xdut.q1_4)={vdd}  v(xdut.qb1_4)=0
.ic v(xdut.q0_5)={vdd}  v(xdut.qb0_5)=0      v(xdut.q1_5)={vdd}  v(xdut.qb1_5)=0
.ic v(xdut.q0_6)={vdd}  v(xdut.qb0_6)=0      v(xdut.q1_6)={vdd}  v(xdut.qb1_6)=0
.ic v(xdut.q0_7)={vdd}  v(xdut.qb0_7)=0      v(xdut.q1_7)={vdd}  v(xdut.qb1_7)=0
.ic v(xdut.q0_8)={vdd}  v(xdut.qb0_8)=0      v(xdut.q1_8)={vdd}  v(xdut.qb1_8)=0
.ic v(xdut.q0_9)={vdd}  v(xdut.qb0_9)=0      v(xdut.q1_9)={vdd}  v(xdut.qb1_9)=0
.ic v(xdut.q0_10)={vdd} v(xdut.qb0_10)=0     v(xdut.q1_10)={vdd} v(xdut.qb1_10)=0
.ic v(xdut.q0_11)={vdd} v(xdut.qb0_11)=0     v(xdut.q1_11)={vdd} v(xdut.qb1_11)=0
.ic v(xdut.q0_12)={vdd} v(xdut.qb0_12)=0     v(xdut.q1_12)={vdd} v(xdut.qb1_12)=0
.ic v(xdut.q0_13)={vdd} v(xdut.qb0_13)=0     v(xdut.q1_13)={vdd} v(xdut.qb1_13)=0
.ic v(xdut.q0_14)={vdd} v(xdut.qb0_14)=0     v(xdut.q1_14)={vdd} v(xdut.qb1_14)=0
.ic v(xdut.q0_15)={vdd} v(xdut.qb0_15)=0     v(xdut.q1_15)={vdd} v(xdut.qb1_15)=0

* ----------------------------------------------------------------------------
* Split
* ----------------------------------------------------------------------------
.save v(vdd) v(wl0) v(preb) v(xdut.sbl) v(xdut.sblb) v(xdut.bl0) v(xdut.blb0)
.tran 1p 2.5n 0 5p

.control
option numdgt=7
run
meas tran supply find v(vdd) at=0.5n
let half = supply / 2
meas tran t_wl when v(wl0)=half rise=1
let split = v(xdut.sblb) - v(xdut.sbl)
meas tran t_split when split=0.1 rise=1
let t_split_ns = 1e9 * (t_split - t_wl)
echo "t_split_ns = $&t_split_ns"
.endc

.end
