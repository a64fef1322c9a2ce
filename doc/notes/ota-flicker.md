# ota: OTA1's flicker noise was worth more than its thermal noise in band

**What failed.** The first cut (input pair 30u/0.5u, loads and mirror 4u/1u, output sources
40u/1u) had 420 nV/rtHz of input-referred noise at 1 kHz (tt, differential). Integrated from
40 Hz to 20 kHz and referred to the modulator input (DAC top plates / Cs, 1.13), that is about
38 uV rms: 80 dB under a -3 dBFS sine, worse than the thermal budget of the alongcal
architecture, section 4 (82 dB).

**Cause.** Small gate areas everywhere in the differential path: the input pair gave about 40%
of it, the NMOS mirror M5 and load M3 about 30%, the output sources about 10%.

**Fix (partial).** Input pair 60u/1u, loads and mirror at L = 2u (M5 half of M3, so node A keeps
its pole), fixed output sources at L = 2u, tail raised to 38 uA so that speed and phase margin
came back. Now 250 nV/rtHz at 1 kHz and 16 nV/rtHz thermal at tt (307 and 19 at ss_hot): about
22 uV rms in band, 85 dB under -3 dBFS. The flicker corner against the thermal floor is still
near 200 kHz, not the 1 kHz of the architecture. A larger pair adds input capacitance that the
shared cell also puts on OTA2's summing node (about 0.3 pF now: beta 0.2 in ph2 against the
planned 0.27).

**Fix (second cut).** Input pair 160u/1u (32 fingers of 5u): weak inversion, so gm1 rises too.
MY, MX, MCP and MCN at L 1u: the CM-loop sources carry a quarter of each output current on a
few square microns, and at L 0.5u they were the largest flicker source after the pair. At tt,
hs 1 the bench now gives 175 nV/rtHz at 1 kHz, 57 at 10 kHz and 15.4 uV rms in band (21.6 worst,
ss_hot, hs 0 over 5 kHz). The pair puts about 0.6 pF on each summing node; the biquad's beta
in ph2 falls with it, and pm_ota2 is 82.6 degrees.
