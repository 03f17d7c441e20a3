# Slow edge of the band search cannot reach the target on the regulated rail

On the oscillator re-centred for its 6/7 rail, the model bench could not give a loop bandwidth or phase margin at
tt and ss_hot, because a part that the band search can keep at its slow edge cannot be pulled up to the target
inside the 0.50 to 1.20 V window (CI run of 18434a5, extracted oscillator).

| Corner | Ratio | Slow edge at vmid | Kept band's curve, 0.50 to 1.20 V | Target |
|---|---|---|---|---|
| tt | N = 8 | 17.4 counts | 0.6806 to 0.7975 GHz | 0.8 GHz |
| ss_hot | N = 8 | 20.0 counts | 0.6677 to 0.7868 GHz | 0.8 GHz |
| ss_hot | N = 6 | 20.0 counts | 0.5012 to 0.5941 GHz | 0.6 GHz |

## Cause

The re-centring widened the ring's devices and the vctrl tails (16 µm by 2 µm), so the tuning line is steep just
above the tails' threshold and flat near the top of the window. Slow and hot the band's slope at its lock point is
38 %/V, over the kvco_lock row, while the band gains only 7 to 8% from vmid to 1.20 V, less than the 7.8% that a
part kept 20 counts slow needs. Before the change the same rule left every part lockable at the corners.

## Fix

None yet. Both this and the Kvco/f miss at ss_hot ask for a straighter tuning line, for example a source-degenerated
vctrl device, which is a change of the ring's topology and its layout. The model bench names each part that cannot
lock (`unlocked_cases`) and prints no bandwidth or margin for that run, so the rows stay failed and are listed in
`signoff/pending`.
