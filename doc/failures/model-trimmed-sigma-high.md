# The model's trimmed sigma stood 22% above the trim bench at ss_cold

## Seen
With the trim and the power-good monitor, the model predicted a trimmed sigma of 0.341 mV at ss_cold where the `trim` bench gave 0.280 mV, 22% high (7% at tt and 6% at ff_hot). Once the overshoot clamp joined the core, and each seed drew other values, the bench gave 0.341 mV and the model 0.351 mV. With the level shifters and the model's trim-condition runs as fine ramps alone, the model gives 0.307 mV, 0.345 mV and 0.347 mV at tt, ss_cold and ff_hot against the bench's 0.308 mV, 0.341 mV and 0.338 mV, within 3%.

## Cause
Most of the 22% was the bench's draw. `signoff sim signoff/serldo.toml trim --corner ss_cold` on the commit before the clamp gave 0.2803 mV again. Over its 40 seeds the rounding residual at 27 C and 1.8 V spread by 0.296 mV and the drift to ss_cold by 0.096 mV, with a correlation of -0.32 between them, so the trimmed outputs spread by less than the rounding alone (a uniform error over a 1.065 mV step spreads by 0.307 mV). With the terms independent, as the model takes them, 40 seeds give a sample sigma of 0.280 mV or less in about 1.5% of draws (a Monte Carlo of the model's four terms). With the clamp's draws the correlation is -0.06.

The rest is the model's drift term, which is 25% to 30% above the bench's. Over the 40 seeds the model puts the drift between the trim's conditions and the corner at 0.152 mV at ss_cold and 0.162 mV at ff_hot, and the bench at 0.117 mV and 0.130 mV. At the trim's conditions the model's read of each seed differs from the bench's by 0.185 mV on average with a scatter of 0.064 mV rms at ss_cold (0.329 mV and 0.029 mV at ff_hot), and the drift is the difference of two such reads, so the scatter adds to it in quadrature. At ff_hot the two drifts correlate at 0.97 and the model's is the larger by a common factor, which the read's scatter does not explain. Its cause was not found.

## Fix
None in the model. The trimmed sigma is dominated by the rounding term (0.307 mV of 0.345 mV at ss_cold), and the drift term errs high, so the model's prediction is the conservative one, 3% at most above the bench on the present draws. The trim bench stays the figure that the rows judge.
