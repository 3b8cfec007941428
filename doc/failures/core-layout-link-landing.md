# Tier links of the bodies met the upper centroid row's Metal4 stubs

The first drawing with two NMOS rows on the centroid tier could not be placed. The script stopped with 'the tier link of inp0 at x = 21.28 meets a Metal4 stub of xamp0.tail' at every shift of the centroid tier it tried (up to 4 um either way), and the other matched links of the four bodies met stubs in the same way.

Cause: the upper row's terminals reach their tracks through Metal4 stubs that come down across the channel, and at 5.22 um a slot carries about five such stubs. The Metal5 lines of a body's matched nets land on the centroid tracks through a Metal4 pad, and the eight lines of one body column lie within 3.5 um of its lane. With the bodies side by side at the tier's quarters, every line fell over the end slots, where no gap of 0.9 um between stubs was left.

Fix: each end dummy's slot is widened by the width of the line bundle (7.9 um), and the two bodies of a tier are pulled apart until each lane lies over the free part of an end slot. The dummy's own stubs reach only the VSS track above the stacks, so no matched line meets a stub. The script still checks every matched line against the drawn Metal4 stubs and moves the centroid tier along x if one meets.
