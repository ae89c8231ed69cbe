* ==============================================================================
* conversion.inc   Word, conversion time and ring reset of one conversion
* ==============================================================================
* Takes the vectors nth, half, period, tfirst and tend; leaves tedge0, ttrip,
* tvalid, dout, dfrac, errbit, code (DOUT + DFRAC / 8), tconv (ns) and ring
* (trip to the last ring transition, in periods). Conversion nth is the one
* whose edge 0 is the nth falling TRK. A missing event ends the run.

* ------------------------------------------------------------------------------
* Edge 0, trip and strobe
* ------------------------------------------------------------------------------
let ttrk = -1
meas tran ttrk when v(xdut.trk)=$&half fall=$&nth
let tvalid = -1
meas tran tvalid when v(valid)=$&half rise=$&nth
if ttrk lt 0 or tvalid lt 0
  echo "error: conversion $&nth is incomplete (TRK $&ttrk, VALID $&tvalid)"
  quit 1
end

* The trip is the first rise of TRIP after the switch opens. An input below
* the threshold has TRIP high already, and the ring then starts as RAMP
* rises, which stands for the trip.
let level = -9
meas tran level find v(xdut.trip) at=$&ttrk
let ttrip = -1
if level gt half
  meas tran ttrip when v(xdut.ramp)=$&half rise=1 from=$&ttrk
else
  meas tran ttrip when v(xdut.trip)=$&half rise=1 from=$&ttrk
end
if level lt -1 or ttrip lt 0 or ttrip gt tvalid
  echo "error: no trip in conversion $&nth (TRIP level $&level, trip $&ttrip)"
  quit 1
end
let tedge0 = tfirst + floor((ttrk - tfirst) / period) * period
let tconv = (tvalid - tedge0) * 1e9

* ------------------------------------------------------------------------------
* Word at the strobe
* ------------------------------------------------------------------------------
.include $ROOT/benches/lib/word.inc

* ------------------------------------------------------------------------------
* Ring back in its reset pattern
* ------------------------------------------------------------------------------
let tstop = ttrip + 8 * period
if tstop gt tend
  let tstop = tend
end
let tlast = ttrip
foreach node p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14
  let tnode = -1
  meas tran tnode when v(xdut.xtiming.xtdc.$node)=$&half cross=LAST from=$&ttrip to=$&tstop
  if tnode gt tlast
    let tlast = tnode
  end
end
if tlast le ttrip
  echo "error: no ring transition after the trip of conversion $&nth"
  quit 1
end
let ring = (tlast - ttrip) / period
