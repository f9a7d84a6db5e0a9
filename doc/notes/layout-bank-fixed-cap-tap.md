# cap_bank: TopMetal1 space at the fixed capacitor

The tankn tap of the fixed capacitor (xcf) is an island of TopMetal1 on the capacitor's own Metal5, reached through TopVia1 beside the MIM. When the tap was moved in from the rail to shorten it, the island was placed 1.68 um from the edge of the MIM's TopMetal1 as it is drawn on a 12.33 um unit, and the deck reported TM1.b (1.64 um). The cmim PCell sets its TopMetal1 inset from its TopVia1 grid, so it differs with size: 0.035 um on the 7.63 um fixed capacitor, 0.495 um on 12.33 um, and on 8.72 um the TopMetal1 even overhangs the MIM by 0.05 um. The island now starts at 5.45 um, 1.67 um from the PCell's TopMetal1, and the tankp tap on the left is its mirror image.
