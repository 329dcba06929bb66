# Wide metal2 in the MOS decoupling capacitors

## What failed
The first drawing of the ten decoupling capacitors under the bypass array passed LVS but failed DRC: 40 errors of m2.3ab in the kit's KLayout deck and 3,680 of met2.3a and met2.3b in Magic, all along the ring sides of the capacitors, and 8 errors of m2.5 at the enable inverters' pins.

## Cause
The capacitors were strapped like the other devices, with a metal2 bar over each half of the fingers, and those bars were then joined to the ring sides on metal2. With 20 um fingers each bar is about 9.5 um by 15 um, so it is wide metal, and the gate links beside the ring were 0.195 um from it where wide metal needs 0.28 um. At the inverters, the metal2 leads started at the centre of the via1 on the pin, so the via had only the minimum enclosure on three sides.

## Fix
The capacitors have their own strapping. Their gate rows go out on metal2 bars and links as before, but sources, drains and rings are joined by three 1 um metal1 bars across the fingers, so no metal2 of vss lies inside a capacitor. The metal1 bars run on along each row to the vss trunk. Each inverter pin has a 0.32 um metal2 pad around its via1.
