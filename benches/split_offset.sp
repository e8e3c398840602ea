split_offset    flip point of one mismatch draw of colmux and senseamp
* ----------------------------------------------------------------------------
* split_offset.sp    template of the split bench's offset deck
* ----------------------------------------------------------------------------
* benches/split.py fills in the @...@ fields. The header names the corner's
* mismatch section and the draw's seed.

.include @HEADER@
.include @NETLIST@
.include @STDCELL@
* Gear integration at the project's reltol=1e-4, a 2 ps print step and a
* 10 ps step cap. Against a reference with reltol=1e-5, a 0.5 ps step, a
* 1.5 ns run and 16 bisection steps (50 draws at ss, 0 C and 4 draws at each
* of tt, ss and ff, 0 C and 100 C), every flip point moved by at most
* 0.08 mV and the sigma of the 50 draws by 0.3%. A 2 ps cap gave 0.06 mV and
* 0.2% at two to three times the CPU time.
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and strobes
* ----------------------------------------------------------------------------
* SAE rises at 0.2 ns, and the mux closes about three gates later, as ctrl
* closes it from SAE.
Vdd   vdd  0 {vdd}
Vsae  saein 0 PWL(0 0 0.2n 0 0.25n {vdd})
Vs0   s0in  0 PWL(0 {vdd} 0.26n {vdd} 0.31n 0)
Vs1   s1in  0 0
Vpre  prein 0 {vdd}
Vqen  qenin 0 0
XBSAE sae  saein vdd 0 sg13g2_buf_8
XBS0  s0   s0in  vdd 0 sg13g2_buf_2
XIS0  s0b  s0    vdd 0 sg13g2_inv_2
XBS1  s1   s1in  vdd 0 sg13g2_buf_2
XIS1  s1b  s1    vdd 0 sg13g2_inv_2
XBPRE preb prein vdd 0 sg13g2_buf_2
XBQEN qen  qenin vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Sense path
* ----------------------------------------------------------------------------
* Each bitline carries its 9.8 fF of wire (extraction of the drawn slice) and
* about 4 fF of junctions.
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
CQ     q    0 10f

* ----------------------------------------------------------------------------
* State
* ----------------------------------------------------------------------------
* bitline differential, BL minus BLB, about a common mode 50 mV below vdd
* HOLD and HOLDB set both sides of the mux in the operating point only, as
* an .ic would, and are open from the first time step. The search moves
* them with alter, because an .ic parameter needs alterparam and a reset,
* which parses the whole deck again at every trial.
.csparam common={vdd-0.05}
Vhold  hold  0 {vdd-0.05}
Vholdb holdb 0 {vdd-0.05}
BHBL   bl0  0 I=time > 0 ? 0 : 1e4*(v(bl0)-v(hold))
BHSBL  sbl  0 I=time > 0 ? 0 : 1e4*(v(sbl)-v(hold))
BHBLB  blb0 0 I=time > 0 ? 0 : 1e4*(v(blb0)-v(holdb))
BHSBLB sblb 0 I=time > 0 ? 0 : 1e4*(v(sblb)-v(holdb))

.ic v(bl1)={vdd} v(blb1)={vdd}
.ic v(xdout.x)=0 v(xdout.xb)={vdd}

* idle levels, so that each trial's operating point needs no gmin stepping
.nodeset v(sae)=0 v(xbsae.net1)={vdd} v(s0)={vdd} v(xbs0.net1)=0 v(s0b)=0 v(s1)=0
+ v(xbs1.net1)={vdd} v(s1b)={vdd} v(preb)={vdd} v(xbpre.net1)=0 v(qen)=0 v(xbqen.net1)={vdd}
.nodeset v(xsa.prail)={vdd} v(xsa.sbln)=0 v(xsa.sblbn)=0 v(so)={vdd} v(sob)={vdd}
+ v(xdout.a)=0 v(xdout.b)=0 v(xdout.qenb)={vdd} v(xdout.sx)=0 v(xdout.rx)=0
+ v(xdout.px)={vdd} v(xdout.pxb)={vdd} v(q)={vdd}

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* Bisection on the sign of SBL - SBLB at the end, which the latch holds from
* early in its regeneration. SO and SOB switch far later near the flip point.
* At ss, 0 C both were still high at 0.9 ns in trials 1 mV from it, and the
* sign of their overshoot put some flip points 1.5 mV off and the offset
* sigma 2% high. The draw is kept across alter. A flip point outside the
* range leaves every trial on one side, which split.py rejects.
.save v(sbl) v(sblb)

.control
let low = -@RANGE@
let high = @RANGE@
let step = 0
while step < @STEPS@
  let dvtry = (low + high) / 2
  let level = common + dvtry / 2
  alter vhold dc = $&level
  let level = common - dvtry / 2
  alter vholdb dc = $&level
  tran 2p 0.9n 0 10p
  let last = length(time) - 1
  let latched = v(sbl)[last] - v(sblb)[last]
  echo trial $&dvtry $&latched
  if latched > 0
    let high = dvtry
  else
    let low = dvtry
  end
  let step = step + 1
end
.endc

.end
