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
* Trapezoidal integration and a 5 ps step. Against a reference with gear,
* reltol=1e-5 and a 1 ps step (nominal reads at tt, ss and ff, 0 C and
* 100 C), the split at SAE moved by 0.07 mV at ss and up to 0.56 mV at ff,
* SAE by at most 0.7 ps and Q by 0.9 ps, at a fifth of the CPU time. A step
* of 7.5 or 10 ps more than doubled those errors.
.option method=trap

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
* The previous cycle was idle, with CE low and every address bit high, and
* the register slaves still hold it. CE and the address are at the read's
* values from the start, so the masters have settled when CLK rises at
* 0.1 ns. Against CE and the address changing 0.5 ns before CLK, the split
* and CLK to SAE did not move (0.001 mV, 0.01 ps) and CLK to Q moved by
* 0.02 ps at tt, ss and ff, so the run is 0.5 ns shorter.
Vdd    vdd    0 {vdd}
Vdda   vdda   0 {vdd}
Vclk   clkin  0 PWL(0 0 0.1n 0 0.15n {vdd})
Vce    cein   0 {vdd}
Vwe    wein   0 0
Va4    a4in   0 0
Va3    a3in   0 0
Va2    a2in   0 0
Va1    a1in   0 0
Va0    a0in   0 0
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

* levels before the CLK rise
* Every gate output of the read path is given its level. From zeros the
* operating point needed dynamic gmin stepping, about a fifth of a read.
* pins
.nodeset v(xrp.xbck.net1)={vdd} v(xrp.clk)=0 v(xrp.xbce.net1)=0 v(xrp.ce_pin)={vdd}
+ v(xrp.xbwe.net1)={vdd} v(xrp.we_pin)=0 v(xrp.xba4.net1)={vdd} v(xrp.a4_pin)=0
+ v(xrp.xba3.net1)={vdd} v(xrp.a3_pin)=0 v(xrp.xba2.net1)={vdd} v(xrp.a2_pin)=0
+ v(xrp.xba1.net1)={vdd} v(xrp.a1_pin)=0 v(xrp.xba0.net1)={vdd} v(xrp.a0_pin)=0
+ v(xrp.xbscr.net1)={(1-@SCREEN@)*vdd} v(xrp.screen)={@SCREEN@*vdd}
* registers, masters at the read and slaves at the idle cycle (.ic above)
.nodeset v(xrp.xrce.ckb)={vdd} v(xrp.xrce.ckp)=0 v(xrp.xrce.d1)=0 v(xrp.xrce.d2)={vdd}
+ v(xrp.xrce.db)=0 v(xrp.xrce.m)=0 v(xrp.xrce.mb)={vdd} v(xrp.xrce.mf)=0
+ v(xrp.xrce.sf)=0 v(xrp.ce)=0 v(xrp.ceb)={vdd}
.nodeset v(xrp.xrwe.ckb)={vdd} v(xrp.xrwe.ckp)=0 v(xrp.xrwe.d1)={vdd} v(xrp.xrwe.d2)=0
+ v(xrp.xrwe.db)={vdd} v(xrp.xrwe.m)={vdd} v(xrp.xrwe.mb)=0 v(xrp.xrwe.mf)={vdd}
+ v(xrp.xrwe.sf)=0 v(xrp.we)=0 v(xrp.web)={vdd}
.nodeset v(xrp.xra4.ckb)={vdd} v(xrp.xra4.ckp)=0 v(xrp.xra4.d1)={vdd} v(xrp.xra4.d2)=0
+ v(xrp.xra4.db)={vdd} v(xrp.xra4.m)={vdd} v(xrp.xra4.mb)=0 v(xrp.xra4.mf)={vdd} v(xrp.xra4.sf)={vdd}
+ v(xrp.a4)={vdd} v(xrp.a4b)=0
.nodeset v(xrp.xra3.ckb)={vdd} v(xrp.xra3.ckp)=0 v(xrp.xra3.d1)={vdd} v(xrp.xra3.d2)=0
+ v(xrp.xra3.db)={vdd} v(xrp.xra3.m)={vdd} v(xrp.xra3.mb)=0 v(xrp.xra3.mf)={vdd} v(xrp.xra3.sf)={vdd}
+ v(xrp.a3)={vdd} v(xrp.a3b)=0
.nodeset v(xrp.xra2.ckb)={vdd} v(xrp.xra2.ckp)=0 v(xrp.xra2.d1)={vdd} v(xrp.xra2.d2)=0
+ v(xrp.xra2.db)={vdd} v(xrp.xra2.m)={vdd} v(xrp.xra2.mb)=0 v(xrp.xra2.mf)={vdd} v(xrp.xra2.sf)={vdd}
+ v(xrp.a2)={vdd} v(xrp.a2b)=0
.nodeset v(xrp.xra1.ckb)={vdd} v(xrp.xra1.ckp)=0 v(xrp.xra1.d1)={vdd} v(xrp.xra1.d2)=0
+ v(xrp.xra1.db)={vdd} v(xrp.xra1.m)={vdd} v(xrp.xra1.mb)=0 v(xrp.xra1.mf)={vdd} v(xrp.xra1.sf)={vdd}
+ v(xrp.a1)={vdd} v(xrp.a1b)=0
.nodeset v(xrp.xra0.ckb)={vdd} v(xrp.xra0.ckp)=0 v(xrp.xra0.d1)={vdd} v(xrp.xra0.d2)=0
+ v(xrp.xra0.db)={vdd} v(xrp.xra0.m)={vdd} v(xrp.xra0.mb)=0 v(xrp.xra0.mf)={vdd} v(xrp.xra0.sf)={vdd}
+ v(xrp.a0)={vdd} v(xrp.a0b)=0
* control
.nodeset v(xrp.clki)=0 v(xrp.xctrl.ck1)={vdd} v(xrp.xctrl.rckb)={vdd} v(xrp.xctrl.rckp)=0
+ v(xrp.xctrl.rmb)={vdd} v(xrp.xctrl.rs)=0 v(xrp.xctrl.rsb)={vdd} v(xrp.xctrl.rq)=0
+ v(xrp.xctrl.rm)=0 v(xrp.xctrl.cdb)={vdd} v(xrp.clkd)=0 v(xrp.xctrl.web)={vdd}
+ v(xrp.xctrl.a0b)=0 v(xrp.xctrl.saeb)={vdd} v(xrp.xctrl.wk)={vdd} v(xrp.xctrl.wlenb)={vdd}
+ v(xrp.wlen)=0 v(xrp.xctrl.ws0b)={vdd} v(wsel0)=0 v(xrp.xctrl.ws1b)={vdd} v(wsel1)=0
+ v(xrp.xctrl.rdb)={vdd} v(xrp.rclk)=0 v(xrp.xctrl.s0x)={vdd} v(s0)=0 v(s0b)={vdd}
+ v(xrp.xctrl.s1x)={vdd} v(s1)=0 v(s1b)={vdd} v(xrp.xctrl.qnb)={vdd} v(qen)=0
+ v(xrp.xctrl.pd1)={vdd} v(xrp.xctrl.pd2)=0 v(xrp.xctrl.pd3)={vdd} v(xrp.xctrl.pd4)=0
+ v(xrp.xctrl.pnm)={vdd} v(xrp.xctrl.pnb)={vdd} v(preb)=0 v(xrp.xctrl.rn)={vdd}
* sense-enable chain
.nodeset v(sae)=0 v(xrp.xsae.d1)={vdd} v(xrp.xsae.d2)=0 v(xrp.xsae.scrb)={(1-@SCREEN@)*vdd}
+ v(xrp.xsae.na)={vdd} v(xrp.xsae.ns)={vdd} v(xrp.xsae.sel)=0 v(xrp.xsae.saeb)={vdd}
* row decoder and wordlines
.nodeset v(xrp.xdec.lob0)={vdd} v(xrp.xdec.lo0)=0 v(xrp.xdec.lob1)={vdd} v(xrp.xdec.lo1)=0
+ v(xrp.xdec.lob2)={vdd} v(xrp.xdec.lo2)=0 v(xrp.xdec.lob3)=0 v(xrp.xdec.lo3)={vdd}
+ v(xrp.xdec.hib0)={vdd} v(xrp.xdec.hi0)=0 v(xrp.xdec.hib1)={vdd} v(xrp.xdec.hi1)=0
+ v(xrp.xdec.hib2)={vdd} v(xrp.xdec.hi2)=0 v(xrp.xdec.hib3)=0 v(xrp.xdec.hi3)={vdd}
+ v(xrp.wlb0)={vdd} v(xrp.wlb1)={vdd} v(xrp.wlb2)={vdd} v(xrp.wlb3)={vdd} v(xrp.wlb4)={vdd}
+ v(xrp.wlb5)={vdd} v(xrp.wlb6)={vdd} v(xrp.wlb7)={vdd} v(xrp.wlb8)={vdd} v(xrp.wlb9)={vdd}
+ v(xrp.wlb10)={vdd} v(xrp.wlb11)={vdd} v(xrp.wlb12)={vdd} v(xrp.wlb13)={vdd} v(xrp.wlb14)={vdd}
+ v(xrp.wlb15)={vdd} v(wl0)=0 v(wl1)=0 v(wl2)=0 v(wl3)=0 v(wl4)=0 v(wl5)=0 v(wl6)=0 v(wl7)=0
+ v(wl8)=0 v(wl9)=0 v(wl10)=0 v(wl11)=0 v(wl12)=0 v(wl13)=0 v(wl14)=0 v(wl15)=0
* slice
.nodeset v(blb0)={vdd} v(bl0)={vdd} v(blb1)={vdd} v(bl1)={vdd} v(dw)=0 v(dwb)={vdd} v(sbl)={vdd}
+ v(sblb)={vdd} v(xsa.prail)={vdd} v(xsa.sbln)=0 v(xsa.sblbn)=0 v(so)={vdd} v(sob)={vdd}
+ v(xdout.a)=0 v(xdout.b)=0 v(xdout.qenb)={vdd} v(q)={vdd} v(xdin.dib)={vdd} v(xdin.dit)=0
+ v(xbdi.net1)={vdd} v(qload)=0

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
