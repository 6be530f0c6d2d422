* ==========================================================================
* shot_noise.inc: junction shot noise on the channel's floating nodes
* ==========================================================================
* Needs jshot_well, jshot_az, jshot_rs and jshot_rsw in the current plot and the noise input source VD.
* When a current is not positive no data file is written, so meas.noise fails.

* ---- noise resistors -----------------------------------------------------
RZINP  zinp  0  1k
RZINN  zinn  0  1k
RZAZ   zaz   0  1k
RZR1A  zr1a  0  1k
RZR1B  zr1b  0  1k
RZR2A  zr2a  0  1k
RZR2B  zr2b  0  1k
RZW1   zw1   0  1k
RZW2   zw2   0  1k

* ---- sources: input wells, AZ, each Rs junction, each Rs well ------------
* each G gives g^2 4kTR from its own isolated resistor; gains are set after the operating point
GJINP  xdut.xl.inp     vdd             zinp  0  0
GJINN  xdut.xl.inn     vdd             zinn  0  0
GJAZ   xdut.xl.az      0               zaz   0  0
GJR1A  out             xdut.xl.xfb.m1  zr1a  0  0
GJR1B  xdut.xl.xfb.n1  xdut.xl.xfb.m1  zr1b  0  0
GJR2A  xdut.xl.xfb.n1  xdut.xl.xfb.m2  zr2a  0  0
GJR2B  xdut.xl.az      xdut.xl.xfb.m2  zr2b  0  0
GJW1   xdut.xl.xfb.m1  0               zw1   0  0
GJW2   xdut.xl.xfb.m2  0               zw2   0  0

.control

* ---- currents as printed -------------------------------------------------
let jshot_well_fa = 1e15*jshot_well
let jshot_az_fa   = 1e15*jshot_az
let jshot_rs_fa   = 1e15*jshot_rs
let jshot_rsw_fa  = 1e15*jshot_rsw
echo "jshot_well_fa = $&jshot_well_fa"
echo "jshot_az_fa = $&jshot_az_fa"
echo "jshot_rs_fa = $&jshot_rs_fa"
echo "jshot_rsw_fa = $&jshot_rsw_fa"

let jshot_ok = jshot_well gt 0 and jshot_az gt 0 and jshot_rs gt 0 and jshot_rsw gt 0

if jshot_ok
  * ---- gains: 2q I = g^2 4kTR ----
  let vz2    = 4*1.380649e-23*(@rzinp[temp] + 273.15)*@rzinp[resistance]
  let g_well = sqrt(2*1.602176634e-19*jshot_well/vz2)
  let g_az   = sqrt(2*1.602176634e-19*jshot_az/vz2)
  let g_rs   = sqrt(2*1.602176634e-19*jshot_rs/vz2)
  let g_rsw  = sqrt(2*1.602176634e-19*jshot_rsw/vz2)
  * variables, because the vectors stay behind in this plot once the noise runs start
  set g_well = $&g_well
  set g_az   = $&g_az
  set g_rs   = $&g_rs
  set g_rsw  = $&g_rsw

  * ---- devices alone ----
  noise v(out) VD dec 20 0.1 10k
  setplot previous
  wrdata noise_devices.dat inoise_spectrum

  * ---- devices and junctions ----
  alter gjinp gain = $g_well
  alter gjinn gain = $g_well
  alter gjaz  gain = $g_az
  alter gjr1a gain = $g_rs
  alter gjr1b gain = $g_rs
  alter gjr2a gain = $g_rs
  alter gjr2b gain = $g_rs
  alter gjw1  gain = $g_rsw
  alter gjw2  gain = $g_rsw
  noise v(out) VD dec 20 0.1 10k
  setplot previous
  wrdata noise.dat inoise_spectrum
else
  echo "shot_noise: error: a shot-equivalent current is not positive; no noise run"
end

.endc
