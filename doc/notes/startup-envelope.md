# Start-up envelope measurement

Cause. `benches/post/startup_post.py` first cut the run into periods at the zero crossings of C1 - C2. Before the ring starts that difference is a few microvolts of settling, and its crossings made periods with fewer than four samples, so the post failed at tt and ss_cold.

Fix. The period is taken from the last nanosecond of the run, and the envelope is read in windows of that period from enable. The tests cover a known logistic growth, a later start, unequal stages in both orders, no oscillation and a ring still growing at the end.
