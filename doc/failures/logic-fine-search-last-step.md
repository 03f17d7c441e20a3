# Fine search's last step settled through the slow low-pass

The fine search ends on the code above the kept code or on the kept code itself. When the lower of the two is kept, the logic steps the trim back by one code on the same edge on which it enters GAIN, and trim_fast fell on that edge too. That last code therefore reached the rail through the reference's 120 µs low-pass, so during GAIN, ACQUIRE and the first part of LOCKED the rail crept by up to one code (about 0.3% of frequency). The logic bench did not flag it, because its model then took every trim code as settled at once. The creep costs an estimated 0.3 count in GAIN's count difference.

trim_fast now stays high through GAIN's 300-cycle settle before its first count, so the last step settles through the bypass, and falls when that count starts. The logic bench's trim_fast check follows the new rule, and its cases pass (logic bench, development run).
