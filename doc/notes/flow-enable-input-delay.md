# The enable had no input delay in the flow's timing

Cause. EN is asynchronous, so the first constraint set gave it only a bound (a 10 ns maximum delay that ignores clock latency) and a hold false path. OpenSTA then warned that EN had no input delay (`check_setup`), and the bound was timed from an unclocked port.

Fix. EN now has a zero input delay on CLK as well. The delay only anchors the bound to the clock, and the maximum delay still replaces the recovery check, as the path report shows ("max_delay" with the library recovery time). `check_setup` is clean at both corners, and the EN paths have about 9 ns of slack.
