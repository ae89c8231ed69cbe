* ==============================================================================
* word.inc   DOUT, DFRAC and ERR half a period after a strobe
* ==============================================================================
* Takes the vectors tvalid, half and period; leaves dout, dfrac (signed, -4
* to 3), errbit and code (DOUT + DFRAC / 8).
let tread = tvalid + period / 2
let dout = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  let level = -1
  meas tran level find v(dout$bit) at=$&tread
  if level gt half
    let dout = dout + weight
  end
  let weight = weight * 2
end
let dfrac = 0
let weight = 1
foreach bit 0 1 2
  let level = -1
  meas tran level find v(dfrac$bit) at=$&tread
  if level gt half
    let dfrac = dfrac + weight
  end
  let weight = weight * 2
end
if dfrac gt 3
  let dfrac = dfrac - 8
end
let errbit = 0
let level = -1
meas tran level find v(err) at=$&tread
if level gt half
  let errbit = 1
end
let code = dout + dfrac / 8
