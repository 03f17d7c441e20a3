# Ring crossing drawn on unequal rows

The couplers put each ring node on a gate across the axis, so the two nodes of a pair must cross there, and one
of them has to cross higher than the other. In the first mirrored drawing ring a crossed two rows above its own
track and ring b four rows above, each joined by a met4 jumper. The extraction gave every ring b node 0.5 to
0.7 fF more wiring than its ring a partner, and moving ring b to the lower crossing row flipped the sign exactly.
Now every ring node point within 6.2 um of the axis lies on the crossing track, ring a's crossing runs on its own
track's row, and each riser and jumper of ring a there is drawn up to ring b's crossing row as well, so both rings
carry the same metal and only the vias differ. The pairs now agree within 0.17 fF.
