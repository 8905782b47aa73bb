# Gain bench read 10 kOhm with the old gate still on

## What failed

Once every force gate ramps at about 0.1 V/us, the gain bench read the 10 kOhm range 0.83 % low at
slow (`signoff sim signoff/tia.toml gain --corner slow --samples 0`, against 0.04 % before), and
VREF - VOUT was still moving by 5.7 mV over the last 5 us of that reading. The other seven ranges
were unchanged.

## Cause

The bench changed range through static.inc, which moved both force gates at once. The old 1 MOhm
gate then ramps off while the 10 kOhm reading is taken at 100 uA, when OUT sits about 0.1 V above
VSS at slow. An NMOS gate whose source is at 0.1 V stays on until the gate has fallen to about
0.8 V, near the end of its ramp, so 1 MOhm still carried about 1 % of the current 21 us after the
change. At zero current OUT sits at VREF and the old gate is off after a third of its ramp, which
is why the first cut of the bench, sized for fast gates, missed this.

## Fix

static.inc gained a second range node (RNGOLD) that a bench can let lag the first. Force gates of
both nodes' ranges are on, and the sense gate follows RNGOLD, so the gain bench changes range as
the logic does: the new gate ramps on and the old gate and the sense gate move 36 us later. Every
range is then read 60 us later than before. Both ends of a range's reading are taken with the old
gate off, and the run at slow gave 0.038 to 0.041 % on every range again. The bench's transient is
480 us longer (1742 us).
