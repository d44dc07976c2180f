# Model: detector runs missed the trip

Cause. The model takes DET - REP as a straight line through two detector runs. The first choice of source amplitudes, 0.36 and 0.44 V, was meant to bracket the 0.40 V target, but each collector pin sits behind 50 ohm and 40 fF, which at 41 GHz keeps only 83 % of the source amplitude. The pins saw 0.296 and 0.363 V, both below the trip, and the trip (0.397 V) was extrapolated from outside the runs.

Fix. The sources are 0.44 and 0.52 V, which put 0.363 and 0.431 V on the pins at tt. The line is taken between pin amplitudes measured in the runs (the mean fundamental of the three pins over the last nanosecond), not source amplitudes, and the bench now stops when the two values of DET - REP do not have opposite signs.
