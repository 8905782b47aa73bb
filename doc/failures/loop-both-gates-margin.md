# Phase margin with both force gates on is below the two-pole estimate

## What failed

The plan's two-pole estimate gave about 46 degrees at fast for the microsecond of a change from
50 kOhm to 10 kOhm in which the old gate is fully on and the incoming 10 kOhm gate has an
on-resistance of one to two times its resistor. The loop bench's four cases of that state at fast
(`signoff sim signoff/tia.toml loop --corner fast --samples 0`) gave 49.7 to 49.9 degrees at zero
current but only 30.4 to 32.8 degrees at 20 uA, with the gate on its own drive's impedance, and
18.7 to 20.9 degrees with the gate held at AC ground by the bench's source.

## Cause

At 20 uA the incoming gate sits near its threshold with 0.09 to 0.16 V across it, so it is in
saturation and acts as a transconductance from OUT into the 10 kOhm branch. That adds about
1 + gm R1 (R1 the 50 kOhm resistor) to the loop gain: the DC loop gain rose by 15 to 22 dB and the
unity-gain frequency moved from about 0.46 to 1.0 MHz, where the second pole costs more phase. The
two-pole estimate treated the gate as a resistor.

## What we did

Nothing in the circuit. The state lasts about a microsecond of a 30 us ramp, and the rangestep
bench shows its effect in the time domain: at every corner the worst IIN excursion over six
changes, the 50 kOhm to 10 kOhm change at 20 uA among them, stays at 9.7 to 14.6 mV (CI run of
commit f367973), and every change
settles to 0.1 % within 93 us. The margins are printed (pm_both_deg) and not held, as the plan intends.
The bench holds the gate's DC level through a 1 MH inductor so that the gate hangs on its own
capacitances at the loop's frequencies, as it does behind the 30 nA drive. Raising the margin
would mean slowing the loop for every range or ramping the incoming gate faster through its
threshold, which brings the kick back.
