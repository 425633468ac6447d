* cml_lat_x1 clock device knee
* ----------------------------------------------------------------------
* lat_x1_knee.sp
* Saturation voltage from the output curve
* ----------------------------------------------------------------------

* The wrapper deck sets vdd, and ck_width and ck_length, one finger of
* the clock device in um.  The gate sits at VDD as in the transparent
* state, and the drain sweeps from 0 to VDD.
Vgate   G     0  {vdd}
Vsweep  SWEEP 0  0
Bdrain  DRIVE 0  V = v(SWEEP) * {vdd}
Vmeter  DRIVE D  0
Xdevice D G 0 0 sg13_lv_nmos w={ck_width * 1e-6} l={ck_length * 1e-6}

.control
set num_threads=1
dc vsweep 0 1 1e-3

* Tangents at no drain voltage and at VDD.  In the square law the first
* meets the saturation current at half the saturation voltage, so twice
* the crossing estimates it without the model's own figure.
let vds   = v(d)
let id    = i(vmeter)
let last  = length(vds) - 1
let g0    = (id[1] - id[0]) / (vds[1] - vds[0])
let gsat  = (id[last] - id[last - 1]) / (vds[last] - vds[last - 1])
let cross = (id[last] - gsat * vds[last]) / (g0 - gsat)
if id[last] le 0 | g0 le gsat
  echo "Error: lat_x1_knee, no output curve"
else
  let knee = 2e3 * cross
  echo "knee_vdsat_mv = $&knee"
end
.endc

.end
