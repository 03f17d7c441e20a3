# Hold latch set at the operating point

A development deck that held `lock` high from time zero came up with `hold` high at the operating point, because the
hold latch is bistable while lock is high, so the PFD stayed in reset and no pulse was seen. The latch is cleared only
by lock low, so every deck (and the logic, which resets with lock low) starts with lock low and raises it before the
first reference edge. The fast-path bench checks that hold is low just before lock rises.
