betwixt-sum junction charge: a copy of the input pair's SUM-side device on the node voltages of count 16
.include junction_sources.sp

* the bulk current through a meter, so the charge it carries into SUM can be integrated
Vmeter BULK WELL 0
XM1 DRAIN GATE SOURCE WELL sg13_lv_pmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u

.tran 0.1n 200n
.meas tran charge integ i(vmeter) from=0 to=200n
.end
