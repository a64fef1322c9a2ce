# ota layout: single via pads under minimum metal area (DRC)

**What failed.** The first layout had 217 M2.d, 13 M3.d and 5 M4.d errors (minimum area
0.144 um2) and a Via3 spacing error where two pins of net b landed 0.34 um apart on one track.

**Cause.** A via pad of 0.26 x 0.36 um (0.094 um2) is enough for enclosure but not for area
where the pad stands alone: Metal2 between a Via1 and a Via2, a Metal3 pin that lands on its
own track, a Metal4 track with one pin, a two-finger source bar. The layout's short check only
compared different nets.

**Fix.** Intermediate Metal2 pads are 0.26 x 0.56 um, Metal3 pins and Metal4 tracks are at
least 0.56 um and 0.6 um long, two-finger source bars are 0.6 um wide, and the two b pins
share one x.
