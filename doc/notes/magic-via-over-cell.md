# Magic: vias painted over a generated cell

The first substrate spine was Metal3, reached through Via1 and Via2 painted
over the end dummies of each row. Those dummies keep their generator's
Via1 on every source and drain strip, and Magic then reported "CIF error
in cell core, layer VIA1: parent and child disagree on CIF" twice when
writing the GDS.

Fix: the spine is Metal1 and joins the Metal1 plates that tie each dummy's
terminals to its guard ring, so no via is painted over a generated cell.
The pair and cascode devices are generated without Via1 on their strips
(`viasrc 0 viadrn 0`), so the Via1 that core.tcl paints there is the only
one.
