* ==============================================================================
* save.inc   Nodes that the converter benches measure
* ==============================================================================
save v(vdd) v(vin) v(clk) v(valid) v(err) v(dfrac0) v(dfrac1) v(dfrac2)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(xdut.trip) v(xdut.ramp) v(xdut.trk) v(xdut.xcore.hold)
+ v(xdut.xtiming.xtdc.p0) v(xdut.xtiming.xtdc.p1) v(xdut.xtiming.xtdc.p2) v(xdut.xtiming.xtdc.p3) v(xdut.xtiming.xtdc.p4)
+ v(xdut.xtiming.xtdc.p5) v(xdut.xtiming.xtdc.p6) v(xdut.xtiming.xtdc.p7) v(xdut.xtiming.xtdc.p8) v(xdut.xtiming.xtdc.p9)
+ v(xdut.xtiming.xtdc.p10) v(xdut.xtiming.xtdc.p11) v(xdut.xtiming.xtdc.p12) v(xdut.xtiming.xtdc.p13) v(xdut.xtiming.xtdc.p14)
