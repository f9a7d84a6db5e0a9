# cap_bank: TopMetal1 space at the fixed capacitor

The tankn tap of the fixed capacitor (xcf) is an island of TopMetal1 on the capacitor's own Metal5, reached through TopVia1 beside the MIM. When the tap was moved in from the rail to shorten it, the island was spaced for the TopMetal1 inset of the 12.33 um unit (0.495 um inside the MIM), which would have left 1.68 um. The inset of the cmim PCell's TopMetal1 differs with size, however: 0.035 um on the 7.63 um fixed capacitor, 0.565 um on 6.17 um, and on 8.72 um the TopMetal1 overhangs the MIM by 0.05 um. The island was 1.22 um from the fixed capacitor's TopMetal1, and the deck reported TM1.b (1.64 um). The island now starts at 5.45 um, 1.67 um clear, and the tankp tap on the left is its mirror image. Spacings to a unit's TopMetal1 are taken from the PCell's own shape, never from the MIM's edge.
