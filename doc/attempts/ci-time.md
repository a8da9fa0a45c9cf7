# Time of the whole CI on 8 cores (aim 15 minutes)

The aim is the whole of `.ci/run` on a clean clone in under 15 minutes on 8 cores. Before this work it took 1877 s, of which `signoff run signoff/serldo.toml` took 1701 s (its spec check 1159 s and its faults 490 s) and the core's configuration 114 s. The spec check is bound by CPU: the spans of its runs add up to about 8,600 s, about 7.4 cores' worth over its 1159 s. The error-budget model alone ran from 110 s to 1077 s of the check, about 2,500 s of runs over its three corners, each corner 175 ramps (5 nominal samples of three ramps, 40 seeds of two ramps, and at ss_cold and ff_hot 40 seeds again at the trim's conditions). Next came the trim bench (about 1,700 s), the power-good threshold's 120 mismatch runs (about 1,500 s), `pg`, `mc` and `startup`. The figures of each bench are the spans of its run folders' files in `build/signoff/serldo/spec`.

## Attempt 1: the trim's code sweep and the fault on short benches

The step, span and monotonicity moved from the trim bench's 32 separate runs a corner to `trimcode`, one transient a corner, and `fault_trim_bit_order` with them, so the fault no longer reruns the 40-seed bench. `mc` and the trim procedure step their transients at 1 us instead of 0.1 us, which gave the same output within 0.1 uV on a seed at ss_cold and the same `mc` sigmas to the digits of the report. `trimpin` and `trimcode` were added. The serldo configuration then took about 1,440 s (spec check 1166 s, faults 274 s, `signoff run` on the working tree), the model still ending last, at 1084 s.

## Attempt 2: the model's trim-condition seeds as fine ramps alone

At ss_cold and ff_hot the model's 40 seeds at the trim's conditions take their fine ramp's span from the same seed's fine ramp at the corner, since a seed's crossings move by under 0.6 mV between the two conditions, and skip their coarse ramp, 80 of the model's 445 ramps. The whole `.ci/run` on a clean clone then took 1541 s: core 129 s, serldo 1328 s (spec check 1082 s, faults 245 s), the rest 43 s, the model running from 88 s to 899 s of the check.

## Attempt 3: the model's ramps in about half the time

Two `.ci/run` runs on a clean clone of the commit that followed attempt 2, with nothing in the model changed, failed: at ss_cold and ff_hot the model had not finished when its bench's 20 minutes ran out (it had reached the 28th and 18th of its 40 trim-condition seeds), so `model_sigma_ss_cold`, `model_sigma_ff_hot` and their agreement goals had no figure. The runs took 2181 s and 2054 s, the spec check 1685 s and 1570 s, with a load average of 17 to 22 on the 8 cores. The model then reads the divider's tap once a sample, on its fine ramp's run, instead of on every ramp, and each leg of a ramp takes 1,000 time steps instead of 2,000, and 500 on the coarse ramp, which only places the fine ramp's span. Seed 12 at tt, each run alone with signoff's start-up file: the coarse run took 3.9 s instead of 11.8 s and the fine run 6.9 s instead of 11.7 s. `signoff sim signoff/serldo.toml model` at the three corners together took 359 s on an otherwise idle host. The whole `.ci/run` on a clean clone then passed in 1537 s: core 122 s, serldo 1334 s (spec check 1182 s, faults 151 s against 296 s, since `fault_pair_min_area` reruns the model at tt), the model's corners running from 108 s to 777 s of the check. A second clean-clone run, after two commits that change only documents, passed in 1587 s (spec check 1233 s, faults 145 s, the model from 114 s to 827 s) with the same figures.

Against the runs with 2,000 steps a leg on every ramp, the offsets of the 40 seeds and of the nominal ramps moved by at most 1.5 uV at each corner, and every tap read is the same. The model's output sigma moved from 4.2824 mV to 4.2827 mV at tt, and the terms of the datasheet's budget table by at most 0.003 mV (the systematic total at tt from 0.1744 mV to 0.1766 mV). The agreement with `mc` is 1.13%, 1.17% and 1.18% at tt, ss_cold and ff_hot.

Listing the model first among the project's benches did not start it sooner: signoff starts the benches in the order of the rows that use them, so the change was left out.

## Where it stands

1537 s and 1587 s against 900 s. The spec check now ends with `pg`, whose 1 ms ramps start at 818 s to 874 s, after the benches of the rows before it, and end at 1178 s to 1229 s. The check is still bound by CPU, and its run folders' spans add up to about 8,600 s under that contention: the model 1,730 s, `pg_threshold` 1,040 s, `brownout` 990 s, `trim` 960 s, `pg` 770 s and `startup` 660 s. Newton's tolerance while VIN is low, which shortens the 1 ms start-up runs of `startup` and `pg` by a factor of two to seven, has not been tried in the benches.
