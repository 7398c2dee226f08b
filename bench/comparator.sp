bx_comparator: decisions at +-2 mV and +-1 mV, hold through reset, kickback
.param vdd=1.0
.param vbase=0.25

Vdd VDD 0 {vdd}

* strobe: 200 ns evaluate in a 400 ns period, first rise at 100 ns
Vstrobe STROBE_SOURCE 0 PULSE(0 {vdd} 100n 1n 1n 199n 400n)
Xstrobe STROBE STROBE_SOURCE VDD 0 sg13g2_buf_2

* input steps land 150 ns after each strobe falls, so every strobe sees a settled input
* and the read just before the next strobe shows the hold through reset
Vinp INP_SOURCE 0 PWL(0 {vbase-2m} 350n {vbase-2m} 351n {vbase+2m} 750n {vbase+2m} 751n {vbase-2m}
+ 1150n {vbase-2m} 1151n {vbase+1m} 1550n {vbase+1m} 1551n {vbase-1m})
XRinp INP_SOURCE INP 0 rppd w=1u l=3.8u
XCinp INP 0 cap_cmim w=18.2u l=18.2u
Vinn INN_SOURCE 0 {vbase}
XRinn INN_SOURCE INN 0 rppd w=1u l=3.8u

Xcmp VDD 0 INP INN STROBE CMP bx_comparator
Xload LOAD CMP VDD 0 sg13g2_buf_1

.tran 0.05n 2120n

* the first strobe (-2 mV) sets a known state; every later decision flips it
.meas tran c0a find v(cmp) at=130n
.meas tran c0b find v(cmp) at=495n
.meas tran c1a find v(cmp) at=530n
.meas tran c1b find v(cmp) at=895n
.meas tran c2a find v(cmp) at=930n
.meas tran c2b find v(cmp) at=1295n
.meas tran c3a find v(cmp) at=1330n
.meas tran c3b find v(cmp) at=1695n
.meas tran c4a find v(cmp) at=1730n
.meas tran c4b find v(cmp) at=2095n
.meas tran wrong param='(c0a>vdd/2)+(c0b>vdd/2)+(c1a<vdd/2)+(c1b<vdd/2)+(c2a>vdd/2)+(c2b>vdd/2)+(c3a<vdd/2)+(c3b<vdd/2)+(c4a>vdd/2)+(c4b>vdd/2)'

.meas tran t1 trig v(strobe) val={vdd/2} rise=2 targ v(cmp) val={vdd/2} td=495n cross=1
.meas tran t2 trig v(strobe) val={vdd/2} rise=3 targ v(cmp) val={vdd/2} td=895n cross=1
.meas tran t3 trig v(strobe) val={vdd/2} rise=4 targ v(cmp) val={vdd/2} td=1295n cross=1
.meas tran t4 trig v(strobe) val={vdd/2} rise=5 targ v(cmp) val={vdd/2} td=1695n cross=1
.meas tran decide_ns param='max(max(t1,t2),max(t3,t4))*1e9'

* kickback: input excursion over the first 40 ns of each evaluation
.meas tran b1 find v(inp) at=499n
.meas tran h1 max v(inp) from=500n to=540n
.meas tran l1 min v(inp) from=500n to=540n
.meas tran b2 find v(inp) at=899n
.meas tran h2 max v(inp) from=900n to=940n
.meas tran l2 min v(inp) from=900n to=940n
.meas tran b3 find v(inp) at=1299n
.meas tran h3 max v(inp) from=1300n to=1340n
.meas tran l3 min v(inp) from=1300n to=1340n
.meas tran b4 find v(inp) at=1699n
.meas tran h4 max v(inp) from=1700n to=1740n
.meas tran l4 min v(inp) from=1700n to=1740n
.meas tran kickback_mv param='1e3*max(max(max(h1-b1,b1-l1),max(h2-b2,b2-l2)),max(max(h3-b3,b3-l3),max(h4-b4,b4-l4)))'

.save v(cmp) v(strobe) v(inp)
.end
