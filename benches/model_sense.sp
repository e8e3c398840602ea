model_sense    sense and output delay at a given bitline split
* ----------------------------------------------------------------------------
* model_sense.sp    sense amplifier and output latch delay after SAE
* ----------------------------------------------------------------------------
* benches/model.py fills in the @...@ fields. The circuit is the split
* bench's offset deck with the output latch open and loaded as in the macro.

.include @HEADER@
.include @NETLIST@
.include @STDCELL@
* Gear integration at the project's reltol=1e-4 with a 2 ps step, as in the
* offset deck. Against a reference with reltol=1e-5 and a 0.5 ps step (tt,
* both polarities at 50 and 200 mV), SAE to Q moved by at most 0.1 ps.
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and strobes
* ----------------------------------------------------------------------------
* QEN is high from the start, because ctrl opens it with the read clock,
* ahead of SAE. The mux closes about three gates after SAE.
Vdd   vdd   0 {vdd}
Vsae  saein 0 PWL(0 0 0.2n 0 0.25n {vdd})
Vs0   s0in  0 PWL(0 {vdd} 0.26n {vdd} 0.31n 0)
Vs1   s1in  0 0
Vpre  prein 0 {vdd}
Vqen  qenin 0 {vdd}
XBSAE sae   saein vdd 0 sg13g2_buf_8
XBS0  s0    s0in  vdd 0 sg13g2_buf_2
XIS0  s0b   s0    vdd 0 sg13g2_inv_2
XBS1  s1    s1in  vdd 0 sg13g2_buf_2
XIS1  s1b   s1    vdd 0 sg13g2_inv_2
XBPRE preb  prein vdd 0 sg13g2_buf_2
XBQEN qen   qenin vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Sense path
* ----------------------------------------------------------------------------
CBL0  bl0  0 14f
CBLB0 blb0 0 14f
CBL1  bl1  0 14f
CBLB1 blb1 0 14f
Xmux  bl0 blb0 bl1 blb1 s0 s0b s1 s1b sbl sblb vdd 0 colmux
Xsa   sbl sblb sae preb so sob vdd 0 senseamp
Xdout so sob qen q vdd 0 dout
CWsbl  sbl  0 6.0f
CWsblb sblb 0 6.0f
CWso   so   0 1.2f
CWsob  sob  0 1.2f
XQL    qload q vdd 0 sg13g2_inv_1
CQL    q    0 10f

* The latch starts on the opposite value, so Q moves in every run.
.ic v(bl0)={vdd-0.05+@DV@/2} v(sbl)={vdd-0.05+@DV@/2}
.ic v(blb0)={vdd-0.05-@DV@/2} v(sblb)={vdd-0.05-@DV@/2}
.ic v(bl1)={vdd} v(blb1)={vdd}
.ic v(xdout.x)={@XSTART@*vdd} v(xdout.xb)={(1-@XSTART@)*vdd}

* idle levels, so that the operating point needs no gmin stepping
.nodeset v(sae)=0 v(xbsae.net1)={vdd} v(s0)={vdd} v(xbs0.net1)=0 v(s0b)=0 v(s1)=0
+ v(xbs1.net1)={vdd} v(s1b)={vdd} v(preb)={vdd} v(xbpre.net1)=0 v(qen)={vdd} v(xbqen.net1)=0
.nodeset v(xsa.prail)={vdd} v(xsa.sbln)=0 v(xsa.sblbn)=0 v(so)={vdd} v(sob)={vdd}
+ v(xdout.a)=0 v(xdout.b)=0 v(xdout.qenb)=0 v(xdout.sx)=0 v(xdout.rx)=0
+ v(xdout.px)={vdd} v(xdout.pxb)={vdd} v(q)={(1-@XSTART@)*vdd} v(qload)={@XSTART@*vdd}

* ----------------------------------------------------------------------------
* Read
* ----------------------------------------------------------------------------
.save v(sae) v(so) v(sob) v(q)
.tran 2p @STOP@

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata @WAVES@ v(sae) v(so) v(sob) v(q)
.endc

.end
