# Pop under mismatch

The proposed row on the `pop` bench asks for at most -60 dBV of A-weighted pop in every one of 10 mismatch samples at typ. Today's design misses it in 3 of them (-56.9, -57.2 and -59.2 dBV), while the corners without mismatch read -92.0 dBV at typ and -180 dBV (exactly matched legs) at slow_hot. The figures per sample are in `doc/model.md`, under Pop. They come from

    signoff sim CONFIG pop --corner typ --samples 10 -j 1

where CONFIG is `signoff/fosdriveloop.toml` with the proposed row (10 samples at typ on `pop.pop_dbv`) added, integ1 extracted and the other cells from their schematics.

## Cause

Both events are a step of the legs' differential offset. At idle the two legs play the same pulses, so all that separates them at DC is integ1's OTA offsets, which reach the receiver as 1 + Rfb/Rin = 1.6 times their difference. When `hold_n` rises, the loop settles within a few microseconds to that offset, and when it falls, both legs go low in the same clock and the offset steps back to 0 V. A-weighted, a step keeps 0.969 of its height, so each of the three samples reads within 0.3 dB of 0.969 times its offset (1.43, 1.43 and 1.14 mV).

integ2's and the comparator's offsets are divided by the gain ahead of them at DC, but the comparator's act while the loop settles after the hold. With integ1's offsets cancelled, the enable still reads about -70 dBV in the sample whose comparators differ by 6.7 mV, and -73 to -80 dBV in those that differ by 3.3 to 4.7 mV.

A slow start cannot help the disable. Taking the common mode down slowly in place of the hold does not spread the step: the leg with the lower target reaches zero duty first, and the other follows once the common mode has fallen by 1.6 times the offset difference, a few microseconds later for any ramp of a millisecond or so.

## Attempts in the model

Each attempt ran the pop mode on the parameter files that the `pop` bench wrote for the same 10 samples. The slow release and the chopper were trial copies of the model (not kept), and the two scalings moved each leg's integ1 offset toward the legs' mean in a copy of each parameter file. For the slow releases `en` was held for 7 time constants, so that the enable's record holds the whole release.

| attempt | worst enable (dBV) | worst disable (dBV) | samples over -60 dBV |
|---|---|---|---|
| today's design | -56.9 | -57.2 | 3 |
| integ1's offset released over 1 ms after the hold | -70.1 | -57.2 | 3 |
| the same over 3 ms | -69.9 | -57.2 | 3 |
| integ1's offset difference halved | -62.5 | -63.3 | 0 |
| integ1's offset difference cut to a tenth | -70.4 | -77.2 | 0 |
| integ1's OTA chopped with `dir` | -70.1 | -85.8 | 0 |

The chopper copy turns the sign of each integ1 OTA's offset with `dir`, so the offset becomes a square wave at the frame rate and integrates to a triangle of about 1 mV on integ1's output. In one sample of an earlier run it moved the model's THD at -6 dBFS from -84.99 to -85.01 dB and its supply rejection (51.46 dB) by 0.005 dB.

## What each needs on transistors

- **Slow release.** Each integ1 OTA stores its offset in hold on a capacitor in series with its inverting input, which a leak then discharges with the time constant. It needs about 2 pF, two switches and a leak of about 500 Gohm a leg (a pseudo-resistor), and the leak's noise is kT/C, 45 uVrms at the input for 2 pF, mostly in band for a millisecond. That alone breaks the 25 uVrms noise row. The disable is not helped, so this attempt is dropped.
- **Larger input pair.** Halving the offset takes four times the area of integ1's input pair and mirror. The pair's gate capacitance at the summing node grows four times too, and the worst sample passes with 2.5 dB to spare. A part with more than 1.03 mV of offset still fails, about one in 40 if the halved spread is the model's 3 sigma of 2.7 mV over two.
- **Trim in hold.** An auto-zeroed comparator compares the two legs' integ1 summing nodes while they are held, and a successive approximation sets a 5-bit trim of one leg's `vcm` (0.1 mV steps, -1.6 to +1.5 mV), kept in registers in `pwm_mod`. The residual is half a step, which is better than the tenth tried above. It costs a comparator that is on only while it trims, a small DAC on `vcm` that stays on, and five or six decisions in the bias state. That adds about 3 us to N_BIAS, against the 6 us start-up row with `en` high from power-up.
- **Chopped integ1 OTA.** Eight switches a leg around the input pair and the first stage's output, driven from `dir` through a kit buffer, cost little area and under 1 uW. The chopper also takes the OTA's flicker noise out of the band. Its charge injection leaves a residual offset, and a spike at each turning point where the extreme codes' comparator crossings lie. Neither is in the model, and neither can be judged by `ac_loop`'s averaged deck, which has no clock.

## Proposal

We propose chopping integ1's OTA with `dir`, because it meets the row at both events in every sample by 10 dB or more and costs least. The trim in hold is the fallback, at the price of the start-up time. Neither is built. The transistor work needs a transient bench of integ1 with its chopper that prints the residual offset and the spike at a turning point, before the model carries the chopper as a parameter. Until then the row stands as pending with today's figures.
