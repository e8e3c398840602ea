split_read    one read of the lumped column on the real read path
* ----------------------------------------------------------------------------
* split_read.sp    template of the split bench's read deck
* ----------------------------------------------------------------------------
* benches/split.py fills in the @...@ fields.

.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.include @ROOT@/benches/read_path.spice
.include @ROOT@/netlist/column_lumped.spice
* Trapezoidal integration and a 5 ps step: against a reference run with gear,
* reltol=1e-5 and a 1 ps step (ss, 100 C), the split at SAE moved 0.07 mV and
* SAE 0.3 ps, at a fifth of the CPU time.
.option method=trap

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
* The previous cycle was idle with every address bit high. CE and the
* address change 0.5 ns before the CLK rise at 1 ns.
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
Vscr   scrin  0 {@SCREEN@*vdd}

Xrp clkin cein wein a4in a3in a2in a1in a0in scrin
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ preb wsel0 wsel1 s0 s0b s1 s1b sae qen vdd 0 read_path

* ----------------------------------------------------------------------------
* Slice
* ----------------------------------------------------------------------------
* Column 0 is read. Its cell holds 0 and the lumped cell holds 1, so the
* lumped cell's access leakage pulls on BLB, the bitline that must stay
* high. Column 1 holds the opposite data, as in the checkerboard.
Xcol0 bl0 blb0 wl0 wl1 vdda 0 column_lumped
Xcol1 bl1 blb1 wl0 wl1 vdda 0 column_lumped
Xpre0 bl0 blb0 preb vdda precharge
Xpre1 bl1 blb1 preb vdda precharge
Xwd0  bl0 blb0 dw dwb wsel0 0 wdrv
Xwd1  bl1 blb1 dw dwb wsel1 0 wdrv
Xmux  bl0 blb0 bl1 blb1 s0 s0b s1 s1b sbl sblb vdd 0 colmux
Xsa   sbl sblb sae preb so sob vdd 0 senseamp
Xdout so sob qen q vdd 0 dout
Xdin  din dw dwb vdd 0 datain
XBDI  din dinpin vdd 0 sg13g2_buf_1
Vdi   dinpin 0 0
XQL   qload q vdd 0 sg13g2_inv_1
CQL   q 0 10f

* slice wire
* The sense nodes carry their wire in the extraction of the drawn slice
* (5.98 and 6.07 fF); the other nets the bit level's estimate.
CWdw   dw   0 1.2f
CWdwb  dwb  0 1.2f
CWsbl  sbl  0 6.0f
CWsblb sblb 0 6.0f
CWso   so   0 1.2f
CWsob  sob  0 1.2f

* ----------------------------------------------------------------------------
* Wordline load
* ----------------------------------------------------------------------------
* The two cells under evaluation and 14 more give the wordline its 16 gates.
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
Xwc12 vdda vdda wl0 wq12 wqb12 vdda 0 bitcell
Xwc13 vdda vdda wl0 wq13 wqb13 vdda 0 bitcell

* ----------------------------------------------------------------------------
* State
* ----------------------------------------------------------------------------
.ic v(xcol0.q)=0 v(xcol0.qb)={vdd} v(xcol0.qx)={vdd} v(xcol0.qbx)=0
.ic v(xcol1.q)={vdd} v(xcol1.qb)=0 v(xcol1.qx)=0 v(xcol1.qbx)={vdd}
.ic v(wq0)=0 v(wqb0)={vdd} v(wq1)={vdd} v(wqb1)=0 v(wq2)=0 v(wqb2)={vdd}
.ic v(wq3)={vdd} v(wqb3)=0 v(wq4)=0 v(wqb4)={vdd} v(wq5)={vdd} v(wqb5)=0
.ic v(wq6)=0 v(wqb6)={vdd} v(wq7)={vdd} v(wqb7)=0 v(wq8)=0 v(wqb8)={vdd}
.ic v(wq9)={vdd} v(wqb9)=0 v(wq10)=0 v(wqb10)={vdd} v(wq11)={vdd} v(wqb11)=0
.ic v(wq12)=0 v(wqb12)={vdd} v(wq13)={vdd} v(wqb13)=0
.ic v(xrp.xrce.s)=0 v(xrp.xrce.sb)={vdd} v(xrp.xrwe.s)=0 v(xrp.xrwe.sb)={vdd}
.ic v(xrp.xra4.s)={vdd} v(xrp.xra4.sb)=0 v(xrp.xra3.s)={vdd} v(xrp.xra3.sb)=0
.ic v(xrp.xra2.s)={vdd} v(xrp.xra2.sb)=0 v(xrp.xra1.s)={vdd} v(xrp.xra1.sb)=0
.ic v(xrp.xra0.s)={vdd} v(xrp.xra0.sb)=0
.ic v(xdout.x)=0 v(xdout.xb)={vdd}

* ----------------------------------------------------------------------------
* Read
* ----------------------------------------------------------------------------
.save v(xrp.clk) v(xrp.clkd) v(xrp.wlen) v(sae) v(bl0) v(blb0) v(sbl) v(sblb) v(wl0) v(q)
.tran 5p @STOP@

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata @WAVES@ v(xrp.clk) v(xrp.clkd) v(xrp.wlen) v(sae) v(bl0) v(blb0) v(sbl) v(sblb) v(wl0) v(q)
.endc

.end
