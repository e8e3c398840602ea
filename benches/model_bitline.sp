model_bitline    bitline capacitance of the lumped column
* ----------------------------------------------------------------------------
* model_bitline.sp    bitline capacitance and mux lag of a read
* ----------------------------------------------------------------------------
* benches/model.py fills in the @...@ fields.

.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.include @ROOT@/netlist/column_lumped.spice

* ----------------------------------------------------------------------------
* Supplies and strobes
* ----------------------------------------------------------------------------
* The state of a read before SAE: wordlines low, precharge released, the
* mux open on column 0 and the sense latch off.
Vdd   vdd   0 {vdd}
Vdda  vdda  0 {vdd}
Vpre  prein 0 {vdd}
Vs0   s0in  0 {vdd}
Vs1   s1in  0 0
Vsae  saein 0 0
Vwsel wselin 0 0
Vwl   wlin  0 {vdd}
Vqen  qenin 0 0
Vdi   dinpin 0 0
XBPRE preb  prein  vdd 0 sg13g2_buf_2
XBS0  s0    s0in   vdd 0 sg13g2_buf_2
XIS0  s0b   s0     vdd 0 sg13g2_inv_2
XBS1  s1    s1in   vdd 0 sg13g2_buf_2
XIS1  s1b   s1     vdd 0 sg13g2_inv_2
XBSAE sae   saein  vdd 0 sg13g2_buf_8
XBWS  wsel0 wselin vdd 0 sg13g2_buf_2
XBWL  wlb   wlin   vdd 0 sg13g2_buf_1
Xwl0  wlb   wl0    vdd 0 wldrv
Xwl1  wlb   wl1    vdd 0 wldrv
XBQEN qen   qenin  vdd 0 sg13g2_buf_1
XBDI  din   dinpin vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Column 0 and its read path
* ----------------------------------------------------------------------------
* BL is driven by the small-signal source at its precharged level. BLB and
* the idle column sit at VDDA.
Vbl   bl0 0 DC {vdd} AC 1
Xcol0 bl0 blb0 wl0 wl1 vdda 0 column_lumped
Xpre0 bl0 blb0 preb vdda precharge
Xwd0  bl0 blb0 dw dwb wsel0 0 wdrv
Xmux  bl0 blb0 vdda vdda s0 s0b s1 s1b sbl sblb vdd 0 colmux
Xsa   sbl sblb sae preb so sob vdd 0 senseamp
Xdout so sob qen q vdd 0 dout
Xdin  din dw dwb vdd 0 datain
Vblb  blb0 0 {vdd}

* slice wire, as in the split bench
CWdw   dw   0 1.2f
CWdwb  dwb  0 1.2f
CWsbl  sbl  0 6.0f
CWsblb sblb 0 6.0f
CWso   so   0 1.2f
CWsob  sob  0 1.2f

* idle levels
* Every node is given its level. With the cells alone the operating point
* took dynamic gmin stepping, which dropped the nodesets and left the cell
* under evaluation and the output latch at their metastable points.
.nodeset v(xcol0.q)=0 v(xcol0.qb)={vdd} v(xcol0.qx)={vdd} v(xcol0.qbx)=0
.nodeset v(xdout.x)=0 v(xdout.xb)={vdd} v(q)={vdd}
.nodeset v(preb)={vdd} v(xbpre.net1)=0 v(s0)={vdd} v(xbs0.net1)=0 v(s0b)=0 v(s1)=0
+ v(xbs1.net1)={vdd} v(s1b)={vdd} v(sae)=0 v(xbsae.net1)={vdd} v(wsel0)=0 v(xbws.net1)={vdd}
+ v(wlb)={vdd} v(xbwl.net1)=0 v(wl0)=0 v(wl1)=0 v(qen)=0 v(xbqen.net1)={vdd}
+ v(din)=0 v(xbdi.net1)={vdd} v(dw)=0 v(dwb)={vdd} v(xdin.dib)={vdd} v(xdin.dit)=0
.nodeset v(sbl)={vdd} v(sblb)={vdd} v(xsa.prail)={vdd} v(xsa.sbln)=0 v(xsa.sblbn)=0
+ v(so)={vdd} v(sob)={vdd} v(xdout.a)=0 v(xdout.b)=0 v(xdout.qenb)={vdd}
+ v(xdout.px)={vdd} v(xdout.pxb)={vdd}

* ----------------------------------------------------------------------------
* Capacitance and mux lag
* ----------------------------------------------------------------------------
* At 10 MHz the mux resistance (a few kilohms) is negligible against the
* reactance of the bitline, so the sense node counts in full. At 1 GHz the
* phase of the sense node against BL gives the mux time constant, by which
* the split at the latch trails the bitline's ramp.
.control
ac lin 1 10meg 10meg
let cbl = -imag(i(Vbl)) / (2 * pi * 10e6)
print cbl
ac lin 1 1g 1g
let taumux = -imag(v(sbl)) / (real(v(sbl)) * 2 * pi * 1e9)
print taumux
.endc

.end
