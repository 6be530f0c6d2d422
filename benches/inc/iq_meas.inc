* ==========================================================================
* iq_meas.inc: active VDD current less the bench bias
* ==========================================================================
* Include after the deck's transient. A meas window past the end of the run reads 0 with no
* error, so the window is checked against the run first.
.control

* ---- averaging window ----------------------------------------------------
let iq_t0 = 3m
let iq_t1 = 5m
let iq_tend = time[length(time)-1]

if iq_tend lt iq_t1
  echo "iq_meas: error: the run ends at $&iq_tend s, before the window's end at $&iq_t1 s"
else
  meas tran ivdd avg i(VDD) from=$&iq_t0 to=$&iq_t1
  meas tran ibb avg i(VIBM) from=$&iq_t0 to=$&iq_t1
  let i_active_na     = 1e9*(abs(ivdd) - abs(ibb))
  let i_bench_bias_na = 1e9*abs(ibb)
  echo "i_active_na = $&i_active_na"
  echo "i_bench_bias_na = $&i_bench_bias_na"
end

.endc
