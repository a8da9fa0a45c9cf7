# The model ran out of its bench's time

## Seen
Two `.ci/run` runs on a clean clone failed with SIGNOFF FAIL in serldo's spec check. At ss_cold and ff_hot the error-budget model had not finished when its bench's 20 minutes ran out, so `model_sigma_ss_cold` and `model_sigma_ff_hot` and the agreement goals of both corners had no figure. The model's tt corner had taken 1136 s, where earlier clean-clone runs gave about 810 s a corner.

## Cause
Each of the model's 135 runs at ss_cold and ff_hot read the divider's tap in a 100 us transient of its own before its ramp, and every ramp took 2,000 time steps a leg, the coarse ramp at 1 us steps included. With four ngspice processes a corner beside the other benches, the spec check held a load average of 17 to 22 on 8 cores, and the two longer corners needed more than 20 minutes.

## Fix
The tap is read once a sample, in the fine ramp's run, since a seed draws the same devices in each of its runs. Each leg of a ramp takes 1,000 time steps and each leg of the coarse ramp 500, since the coarse ramp only places the fine ramp's span. The offsets moved by at most 1.5 uV and the tap reads not at all. On the next two clean-clone CI runs the model's three corners ran from 108 s to 777 s and from 114 s to 827 s of the spec check.
