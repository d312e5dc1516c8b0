Wiring resistance, attempt 2
============================

Every path widened (commit c71ab7a): drain strips stacked to Metal5 along their rows, a
TopMetal1 strap on each spine, the arrays' drain risers joined by a 6 um TopMetal2 strap,
three poly contacts a gate with a 4 um link and a 6 um landing, each rsil source pad fully
stacked and each source riser doubled in TopMetal2, one Metal1 to Metal5 plate under both
rsil low heads and a 6 um strap to the ring. The paths fell to 0.88 ohm from each rsil head
to its units, 0.69 ohm between the low heads, 0.36 to 0.45 ohm from each drain to its port
and 0.78 ohm between the arrays. ``make rc-check`` with the load of that time gave 9.49 dBm
and 19.46 % capacitance only and 8.98 dBm and 17.26 % with resistance, a cost of 0.51 dB and
2.21 points, and on the retuned load (0.45 nH feed, 60 ohm arms) 0.52 dB and 1.77 points.

The wider wiring put about 51 fF more on each drain, and capacitance only the stage lost
0.23 dB and 1.6 points at the same load. Making one group of nets ideal at a time in a copy
of the layout placed the cost left at about 0.20 dB and 0.9 point in the drains, 0.16 dB and
0.95 point in the gates, 0.14 dB and 0.33 point in ``vss`` and 0.05 dB and 0.25 point in the
rest. A Metal2 gate bus took another 0.1 ohm off the gates but cost 0.1 dB and 0.5 point
capacitance only, and 20 fF more on each drain costs 0.04 dB and 0.43 point, so wider wiring
in this floorplan trades one loss for the other. Part of the cost is the extraction's own:
Magic adds each rsil head's contact row (about 0.26 ohm) to the kit's rsil, which already
holds its heads, reads a via-filled strap as its bottom metal alone, and joins the substrate
ties with no resistance. A third attempt needs another floorplan, with the drains and gates
fed from both ends of shorter arrays.
