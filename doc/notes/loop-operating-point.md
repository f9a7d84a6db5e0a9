# Loop: operating point of the whole deck

Two failures of the whole deck's operating point were met, both in the bandgap's npn13G2 devices.

At typical, with the transistor dividers in the loop, one free-running run stopped with "The temperature limiting function received NaN" and "trouble with xpll.xbias.xqa". The npn13G2 model carries a self-heating node, which the Newton iterations of the large deck drove to NaN. The bias devices now have selft=0, since at about 12 uA their heating is negligible.

At slow the deck still failed every gmin and source stepping, although the bias alone converges there. The loop bench now solves the bias alone with stand-in loads at the same corner and passes its node voltages to the whole deck as .nodeset hints, after which the operating point converges directly.

Every run named here simulates the schematic.
