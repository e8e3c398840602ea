split_offset    flip point of one mismatch draw of colmux and senseamp
* ----------------------------------------------------------------------------
* split_offset.sp    template of the split bench's offset deck
* ----------------------------------------------------------------------------
* benches/split.py fills in the @...@ fields. The header names the corner's
* mismatch section and the draw's seed.

.include @HEADER@
.include @NETLIST@
.include @STDCELL@
* Gear integration at the project's reltol=1e-4 with a 2 ps step. Against
* a reference with reltol=1e-5, a 0.5 ps step and two more bisection steps
* (16 draws at ss, 1.08 V, 0 C), every flip point moved by at most 0.07 mV
* and the offset sigma by 0.06%.
.option method=gear

* bitline differential, BL minus BLB, about a common mode 50 mV below vdd
.param dv=0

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

.ic v(bl0)={vdd-0.05+dv/2} v(sbl)={vdd-0.05+dv/2}
.ic v(blb0)={vdd-0.05-dv/2} v(sblb)={vdd-0.05-dv/2}
.ic v(bl1)={vdd} v(blb1)={vdd}
.ic v(xdout.x)=0 v(xdout.xb)={vdd}

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* The two ends come first, then a bisection on the sign of SO - SOB. The
* draw is kept across alterparam and reset.
.save v(so) v(sob)

.control
let low = -@RANGE@
let high = @RANGE@
let step = 0
while step < @STEPS@
  if step = 0
    let dvtry = low
  else
    if step = 1
      let dvtry = high
    else
      let dvtry = (low + high) / 2
    end
  end
  alterparam dv = $&dvtry
  reset
  tran 2p 0.9n
  let last = length(time) - 1
  let sodiff = v(so)[last] - v(sob)[last]
  echo trial $&dvtry $&sodiff
  if step > 1
    if sodiff > 0
      let high = dvtry
    else
      let low = dvtry
    end
  end
  let step = step + 1
end
.endc

.end
