# Sampled step against the unsampled loop

The test that compared the sampled step response with the same loop stepped at 20 points a period failed by 0.1 of the step, although both overshoot by 27.7 %. The sampled pump delivers a whole period's charge at the reference edge, while the unsampled model spreads it over the period, so the sampled phase error leads by half a period. The comparison now reads the unsampled response half a period later and agrees within 0.007. It also checks that the comparison without that shift fails.

Shown by `python3 -m pytest tests/test_loop.py -k fine_step`.
