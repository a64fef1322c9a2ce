# cal_tone: its transistor deck could not find the project's levels

**What failed.** In the first CI run cal_tone's own ngspice run stopped at once at every
corner: "Could not find include file spice/alongcal.spice".

**Cause.** cal_tone is a command bench: it writes and runs its own decks in the run folder,
with a start-up file of its own. The plain decks find `spice/...` because signoff's start-up
file adds the project's root to ngspice's source path; cal_tone's did not.

**Fix.** cal_tone's start-up file adds the project's root to the source path. The deck then
ran into the whole core's own fault (doc/notes/whole-core-solver.md) at 0.39 us, like mod_dc.
