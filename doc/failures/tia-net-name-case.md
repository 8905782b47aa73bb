# Analog top: shifter outputs shorted to the logic pins

## What failed

The first offset run at tt (`signoff sim signoff/tia.toml offset --corner tt`) read 819 mV of
offset. The loop never closed. In tia_open the level-shifted controls of the calibration switches
were named iso, park, tie and fol, the same as the 1.2 V ports ISO, PARK, TIE and FOL. SPICE
names are not case-sensitive, so each shifter's VDDA output was the same net as its own 1.2 V
input.

## Fix

The shifted nets carry an h (isoh, parkh, tieh, folh and their _b). The offset bench then read
-0.36 mV at tt.
