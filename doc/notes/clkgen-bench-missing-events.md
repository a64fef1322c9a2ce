# clk_dev: measures that were meant to find nothing

**What failed.** The first clk_dev counted crossings with `meas ... when ... cross=N` and took a
measure that found nothing as "no more crossings". signoff reads every failed measure as a
figure that rests on nothing, and said so for the whole run.

**Cause.** A measure that finds no event is a failure in signoff's terms, whatever the deck
meant by it.

**Fix.** clk_dev counts level changes from the simulator's own time points (each output
compared with half the supply, then differenced and summed over the period), and every measure
it keeps must find its event.
