# Time of the whole CI on 8 cores (aim 15 minutes)

The aim is the whole of `.ci/run` on a clean clone in under 15 minutes on 8 cores. Before this work it took 1877 s, of which `signoff run signoff/serldo.toml` took 1701 s (its spec check 1159 s and its faults 490 s) and the core's configuration 114 s. The spec check is bound by CPU: the spans of its runs add up to about 8,600 s, about 7.4 cores' worth over its 1159 s. The error-budget model alone ran from 110 s to 1077 s of the check, about 2,500 s of runs over its three corners, each corner 175 ramps (5 nominal samples of three ramps, 40 seeds of two ramps, and at ss_cold and ff_hot 40 seeds again at the trim's conditions). Next came the trim bench (about 1,700 s), the power-good threshold's 120 mismatch runs (about 1,500 s), `pg`, `mc` and `startup`. The figures of each bench are the spans of its run folders' files in `build/signoff/serldo/spec`.

## Attempt 1: the trim's code sweep and the fault on short benches

The step, span and monotonicity moved from the trim bench's 32 separate runs a corner to `trimcode`, one transient a corner, and `fault_trim_bit_order` with them, so the fault no longer reruns the 40-seed bench. `mc` and the trim procedure step their transients at 1 us instead of 0.1 us, which gave the same output within 0.1 uV on a seed at ss_cold and the same `mc` sigmas to the digits of the report. `trimpin` and `trimcode` were added. The serldo configuration then took about 1,440 s (spec check 1166 s, faults 274 s, `signoff run` on the working tree), the model still ending last, at 1084 s.

## Attempt 2: the model's trim-condition seeds as fine ramps alone

At ss_cold and ff_hot the model's 40 seeds at the trim's conditions take their fine ramp's span from the same seed's fine ramp at the corner, since a seed's crossings move by under 0.6 mV between the two conditions, and skip their coarse ramp, 80 of the model's 445 ramps. The whole `.ci/run` on a clean clone then took 1541 s: core 129 s, serldo 1328 s (spec check 1082 s, faults 245 s), the rest 43 s, the model running from 88 s to 899 s of the check.

## Where it stands

1541 s against 900 s. The spans of the spec check's runs still add up to about 7,700 s, more than 15 minutes of 8 cores, before the faults (245 s, most of it `fault_pair_min_area`, which must move the model's figure and so reruns the model at tt) and the core's configuration (129 s). The model's 40 seeds at three corners are what its locked rows judge. A coarser time step in the model's ramps or in the power-good threshold's mismatch runs would move their figures, and was not tried.
