figmar lumped column against the full 16-cell column
* ----------------------------------------------------------------------------
* column.sp    lumped and full column split on one read path
* ----------------------------------------------------------------------------

.include $ROOT/benches/read_path.spice
.include $ROOT/netlist/column.spice
.include $ROOT/netlist/column_lumped.spice
.option method=gear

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

Xrp clkin cein wein a4in a3in a2in a1in a0in scrin
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ preb wsel0 wsel1 s0 s0b s1 s1b sae qen vdd 0 read_path

* ----------------------------------------------------------------------------
* Lumped slice
* ----------------------------------------------------------------------------
* Column 0 holds 0 in the cell read and 1 in the lumped cell, which sits on
* wl1 and stays off. Column 1 holds the opposite data.
Xlump0 bll0 blbl0 wl0 wl1 vdda 0 column_lumped
Xlump1 bll1 blbl1 wl0 wl1 vdda 0 column_lumped
Xprel0 bll0 blbl0 preb vdda precharge
Xprel1 bll1 blbl1 preb vdda precharge
Xwdl0  bll0 blbl0 dw dwb wsel0 0 wdrv
Xwdl1  bll1 blbl1 dw dwb wsel1 0 wdrv
Xmuxl  bll0 blbl0 bll1 blbl1 s0 s0b s1 s1b sbll sblbl vdd 0 colmux
Xsal   sbll sblbl sae preb sol sobl vdd 0 senseamp
Xdoutl sol sobl qen ql vdd 0 dout

* ----------------------------------------------------------------------------
* Full slice
* ----------------------------------------------------------------------------
* The same data, with all sixteen cells in place and rows 1 to 15 opposite
* to row 0.
Xfull0 blf0 blbf0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 column
Xfull1 blf1 blbf1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 column
Xpref0 blf0 blbf0 preb vdda precharge
Xpref1 blf1 blbf1 preb vdda precharge
Xwdf0  blf0 blbf0 dw dwb wsel0 0 wdrv
Xwdf1  blf1 blbf1 dw dwb wsel1 0 wdrv
Xmuxf  blf0 blbf0 blf1 blbf1 s0 s0b s1 s1b sblf sblbf vdd 0 colmux
Xsaf   sblf sblbf sae preb sof sobf vdd 0 senseamp
Xdoutf sof sobf qen qf vdd 0 dout

* ----------------------------------------------------------------------------
* Shared data input and loads
* ----------------------------------------------------------------------------
* read_path already loads its strobes with seven other slices, so they see
* nine here. The extra slice slows both columns alike.
Xdin  din dw dwb vdd 0 datain
XBDI  din dinpin vdd 0 sg13g2_buf_1
Vdi   dinpin 0 0
XQLl  qloadl ql vdd 0 sg13g2_inv_1
XQLf  qloadf qf vdd 0 sg13g2_inv_1
CQLl  ql 0 10f
CQLf  qf 0 10f
CWdw   dw    0 1.2f
CWdwb  dwb   0 1.2f
CWsbll sbll  0 1.2f
CWsblbl sblbl 0 1.2f
CWsblf sblf  0 1.2f
CWsblbf sblbf 0 1.2f
CWsol  sol   0 1.2f
CWsobl sobl  0 1.2f
CWsof  sof   0 1.2f
CWsobf sobf  0 1.2f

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
.ic v(xlump0.q)=0 v(xlump0.qb)={vdd} v(xlump0.qx)={vdd} v(xlump0.qbx)=0
.ic v(xlump1.q)={vdd} v(xlump1.qb)=0 v(xlump1.qx)=0 v(xlump1.qbx)={vdd}
.ic v(xfull0.q0)=0 v(xfull0.qb0)={vdd} v(xfull0.q1)={vdd} v(xfull0.qb1)=0 v(xfull0.q2)={vdd} v(xfull0.qb2)=0
.ic v(xfull0.q3)={vdd} v(xfull0.qb3)=0 v(xfull0.q4)={vdd} v(xfull0.qb4)=0 v(xfull0.q5)={vdd} v(xfull0.qb5)=0
.ic v(xfull0.q6)={vdd} v(xfull0.qb6)=0 v(xfull0.q7)={vdd} v(xfull0.qb7)=0 v(xfull0.q8)={vdd} v(xfull0.qb8)=0
.ic v(xfull0.q9)={vdd} v(xfull0.qb9)=0 v(xfull0.q10)={vdd} v(xfull0.qb10)=0 v(xfull0.q11)={vdd} v(xfull0.qb11)=0
.ic v(xfull0.q12)={vdd} v(xfull0.qb12)=0 v(xfull0.q13)={vdd} v(xfull0.qb13)=0 v(xfull0.q14)={vdd} v(xfull0.qb14)=0
.ic v(xfull0.q15)={vdd} v(xfull0.qb15)=0
.ic v(xfull1.q0)={vdd} v(xfull1.qb0)=0 v(xfull1.q1)=0 v(xfull1.qb1)={vdd} v(xfull1.q2)=0 v(xfull1.qb2)={vdd}
.ic v(xfull1.q3)=0 v(xfull1.qb3)={vdd} v(xfull1.q4)=0 v(xfull1.qb4)={vdd} v(xfull1.q5)=0 v(xfull1.qb5)={vdd}
.ic v(xfull1.q6)=0 v(xfull1.qb6)={vdd} v(xfull1.q7)=0 v(xfull1.qb7)={vdd} v(xfull1.q8)=0 v(xfull1.qb8)={vdd}
.ic v(xfull1.q9)=0 v(xfull1.qb9)={vdd} v(xfull1.q10)=0 v(xfull1.qb10)={vdd} v(xfull1.q11)=0 v(xfull1.qb11)={vdd}
.ic v(xfull1.q12)=0 v(xfull1.qb12)={vdd} v(xfull1.q13)=0 v(xfull1.qb13)={vdd} v(xfull1.q14)=0 v(xfull1.qb14)={vdd}
.ic v(xfull1.q15)=0 v(xfull1.qb15)={vdd}
.ic v(wq0)=0 v(wqb0)={vdd} v(wq1)={vdd} v(wqb1)=0 v(wq2)=0 v(wqb2)={vdd}
.ic v(wq3)={vdd} v(wqb3)=0 v(wq4)=0 v(wqb4)={vdd} v(wq5)={vdd} v(wqb5)=0
.ic v(wq6)=0 v(wqb6)={vdd} v(wq7)={vdd} v(wqb7)=0 v(wq8)=0 v(wqb8)={vdd}
.ic v(wq9)={vdd} v(wqb9)=0 v(wq10)=0 v(wqb10)={vdd} v(wq11)={vdd} v(wqb11)=0
.ic v(xrp.xrce.s)=0 v(xrp.xrce.sb)={vdd} v(xrp.xrwe.s)=0 v(xrp.xrwe.sb)={vdd}
.ic v(xrp.xra4.s)={vdd} v(xrp.xra4.sb)=0 v(xrp.xra3.s)={vdd} v(xrp.xra3.sb)=0
.ic v(xrp.xra2.s)={vdd} v(xrp.xra2.sb)=0 v(xrp.xra1.s)={vdd} v(xrp.xra1.sb)=0
.ic v(xrp.xra0.s)={vdd} v(xrp.xra0.sb)=0
.ic v(xdoutl.x)=0 v(xdoutl.xb)={vdd} v(xdoutf.x)=0 v(xdoutf.xb)={vdd}

* ----------------------------------------------------------------------------
* Read
* ----------------------------------------------------------------------------
.save v(vdd) v(sae) v(sbll) v(sblbl) v(sblf) v(sblbf) v(ql) v(qf) v(wl0)
.tran 2p 4.6n

.control
run
meas tran supply find v(vdd) at=0.5n
let thr = supply / 2
meas tran t_sae when v(sae)=thr rise=1
meas tran sbl_lumped  find v(sbll)  at=t_sae
meas tran sblb_lumped find v(sblbl) at=t_sae
meas tran sbl_full    find v(sblf)  at=t_sae
meas tran sblb_full   find v(sblbf) at=t_sae
let split_lumped_mv = 1e3 * (sblb_lumped - sbl_lumped)
let split_full_mv = 1e3 * (sblb_full - sbl_full)
let split_error_pct = 100 * abs(split_lumped_mv - split_full_mv) / split_full_mv
* The same comparison where the full column's split first reaches 100 mV,
* because the first-cut chain strobes late, where both columns have split far.
let split_full = v(sblbf) - v(sblf)
meas tran t_early when split_full=0.1 rise=1
meas tran early_full find split_full at=t_early
meas tran early_sbl find v(sbll) at=t_early
meas tran early_sblb find v(sblbl) at=t_early
let early_error_pct = 100 * abs(early_sblb - early_sbl - early_full) / early_full
echo "split_lumped_mv = $&split_lumped_mv"
echo "split_full_mv = $&split_full_mv"
echo "split_error_pct = $&split_error_pct"
echo "split_error_100mv_pct = $&early_error_pct"
.endc

.end
