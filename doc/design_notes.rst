Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic simulations (ngspice, kit models) unless an entry says otherwise.

M2 flicker noise at 0.1 GHz
---------------------------

The first CS device was nfet_01v8 at L = 0.15 um, 48 um wide, with ideal bias sources. The
high-gain NF at 0.1 GHz came out 7.7 dB against 5.5 dB at tt, and M2's flicker term was 58 % of
the output noise there (32 % even at 0.5 GHz). M2's noise is not cancelled, so its 1/f corner sets
the low band edge. A longer channel (L = 0.5 um) cut the flicker share to 14 % but added 1 pF of
gate capacitance and spoiled S11 at 1 GHz. M2 is now nfet_01v8_lvt at L = 0.15 um, whose flicker
term does not show among the top contributors at 0.1 GHz, and the NF at 0.1 GHz fell to 5.1 dB
with the same ideal bias.

Range step too small with RB near RA
------------------------------------

With RB = 0.8 RA in both paths the step came out 4.6 dB at tt. In low gain both drains rise, M2's
current follows its VDS up, and A2 falls less than the load. RB is now about 0.5 RA in the CG path
and 0.6 RA in the CS path, where the CS value was iterated separately: with one ratio for both
paths the low-gain path mismatch was -0.8 dB, and with separate values it is within 0.05 dB at tt
(ideal bias stand-ins).

Follower noise in low gain
--------------------------

With the follower sinks biased near 0.35 mA, the followers gave 45 % of the low-gain output noise
and the low-gain NF was 7.7 dB at tt. In low gain the path gain is halved, so the followers count
four times as much. The followers are nfet_01v8_lvt, 200 um wide, at 1.5 mA each, which leaves
each follower's own share near 15 %. The lvt flavour also sits about 0.15 V lower in VGS, which
keeps the sinks out of triode at ff_hot_lowvdd.

CG gate reference needed an amplifier
-------------------------------------

The first bias block drove the CG gate (g1) with an OTA, because a 320 pF decoupling capacitor
could not be charged in time through the replica's 12 kohm, and the M1 copy had only 0.15 V of
PMOS headroom at 1.62 V. That made a feedback amplifier the plan did not have. The g1 decoupling
needs only 5 pF: noise on g1 acts on M1 alone and cancels with M1's own noise, and at 100 MHz the
5 pF (320 ohm) is small against Cgs1. M1 and its copy are now nfet_01v8_lvt, which lowers g1 by
about 0.15 V, and the copy is diode-connected on a res_high_po resistor fed from a PMOS mirror, as
the plan's second review asked. There is no amplifier in the IP.
