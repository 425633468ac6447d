* cml_div2_x1 characterisation stub
* ----------------------------------------------------------------------
* div2_stub.sp
* Behavioural divider deck with known band and figures
* ----------------------------------------------------------------------

* The deck prints without simulating.  A rate divides inside the band
* from stub_low to stub_high, and inside the second band from stub_low2
* to stub_high2, with a swing of stub_swing mV and twice the input
* period.  Outside them the output runs at stub_free Hz with 120 mV.  The
* held clock gives stub_sof Hz.  Each rate run also prints the supply
* currents of a kit divider, 0.05 mA per GHz and 0.01 mA per GHz for its
* driver.  The specification runs print swing 320 and 410 mV, VOH drop
* 12 mV, 1.25 mA, delays 21 and 23 ps, and divide at 1 and 8 GHz as the
* band says.

.param char_rate = 0
.param char_mode = 0

.param stub_low   = 1.5e9
.param stub_high  = 6.2e9
.param stub_low2  = 0
.param stub_high2 = 0
.param stub_free  = 2.2e9
.param stub_sof   = 2.5e9
.param stub_swing = 300

.csparam rate  = {char_rate}
.csparam mode  = {char_mode}
.csparam low   = {stub_low}
.csparam high  = {stub_high}
.csparam low2  = {stub_low2}
.csparam high2 = {stub_high2}
.csparam free  = {stub_free}
.csparam sof   = {stub_sof}
.csparam swing = {stub_swing}

Vsupply VDD 0 {vdd}
Rload   VDD 0 1k

.control
op
if mode = 2
  let sof_ghz = sof / 1e9
  echo "sof_ghz = $&sof_ghz"
end
if mode = 1
  let divides = (rate ge low) * (rate le high) + (rate ge low2) * (rate le high2)
  if divides > 0
    let out_period_ps = 2e12 / rate
    let out_swing_mv = swing
  else
    let out_period_ps = 1e12 / free
    let out_swing_mv = 120
  end
  echo "divides = $&divides"
  echo "out_swing_mv = $&out_swing_mv"
  echo "out_period_ps = $&out_period_ps"
  let idd_ma = rate / 1e9 * 0.05
  let driver_idd_ma = rate / 1e9 * 0.01
  echo "idd_ma = $&idd_ma"
  echo "driver_idd_ma = $&driver_idd_ma"
end
if mode = 0
  let divides_1ghz = (1e9 ge low) * (1e9 le high)
  let divides_8ghz = (8e9 ge low) * (8e9 le high)
  echo "swing_mv = 320"
  echo "swing_mv = 410"
  echo "voh_drop_mv = 12"
  echo "idd_ma = 1.25"
  echo "delay_ps = 21"
  echo "delay_ps = 23"
  echo "divides_1ghz = $&divides_1ghz"
  echo "divides_8ghz = $&divides_8ghz"
end
.endc

.end
