Cells of the drawn equaliser unbalanced inside
==============================================

With every top-level pair of the drawn equaliser balanced, 13 of the 173 pairs that ``make coupling`` prints were still outside the bound of 10% or 1 fF, all inside the transconductor cells and all to vss: the input pairs' source nodes (xe3 sa1 / sa2 10.77 / 8.53 fF, xef sb1 / sb2 9.78 / 12.26 fF) and the nodes of the largest trim switches (xet ma3a / ma3b 1.39 / 2.68 fF).

Cause: four places where side 2 was not the mirror image of side 1.

- The input quad's order, xma1 xmb1 xma2 xmb2 on the left and its reverse on the right, put only xma1's outer strips beside the end ties and only xmb2's beside the tie on the axis. A source strip beside a ptap tie takes about 1 fF more to vss than one between pieces.
- The source nodes' levels were stacked sa1, sa2, sb1, sb2, so each pair had one outer and one inner level, and the higher twin's stubs from the resistor row were longer.
- Each side-2 branch resistor was a different cell from its side-1 twin, mirrored, so its pins lay at the inner ends where side 1's lay at the outer ends.
- Both pieces of each split bit-3 switch stood left of the axis, so the ma3b track crossed the axis (22.7 µm against 5.1 µm for ma3a), and mb3's on the right did the same.

Fix: the quad is xma1 xmb1 xmb2 xma2 on the left and its mirror on the right, which keeps each half's common centroid and puts both sides' strips beside the ties alike. The source levels are one group in the order sa1, sb1, sb2, sa2. Side 2 uses side 1's resistor cell mirrored with its ends exchanged, and each split switch has its two pieces at mirror places. xe1 and xe4 stand 6 µm further apart, because their outer resistors' stubs faced each other within the extractor's reach and put xe1's ba pair just outside the bound. All 173 pairs are now within it, the worst outp / outn to vdd at 10.31 / 11.28 fF and xet sa1 / sa2 to vss at 11.37 / 12.32 fF. The coupling between the two sides' source nodes about halved (xe3 11.0 to 6.4 fF), and sb1 / sb2 rose by 1.4 to 5.4 fF in all. The design was solved again on the new extraction, and every k moved by 0.2% or less.
