# Device bodies left off their supply nets

## What failed
In the first LVS of the whole core, every nfet body was missing from vss and every pfet body from vdd or vdd_drv. The layout had 26 nets against 18 in the schematic, with each well and the substrate on a net of its own.

## Cause
The metal3 tie over each guard ring side was offset outward from the side's metal2 patch instead of inward, so the two overlapped by 0.2 um. That is too little for a via2 with its enclosure, and the strap routine, which only drops a via where the overlap holds one, left the tie unconnected without any DRC error. The patch itself was 0.26 um wide, too narrow for a via2 in any case.

## Fix
The metal2 patch on each guard ring side is 0.5 um wide and the tie is centred on it. The stripes over a device keep 0.1 um inside its source and drain bars, so a tie never comes within 0.3 um of a stripe. The same run showed that three stripes of 0.35 um over a four-finger device also land no via2. Narrow devices now get three stripes at the minimum metal3 spacing, each at least 0.4 um wide.

The rings of the cascode, the thick-oxide bias diode, the pass nfet and the pull-down first reached vss only through the substrate, which LVS accepts because the core has one ground. They are now tied with metal as well. The cascode ring sides go down to the switch's vss plate on metal4, the thick diode's ring joins the cascode's left column, and the pass nfet and pull-down rings meet under the pull-down's source on metal1.
