# vco_core: pSD notches at the guard ring's corners

The first drawing of the ptap ring around the tank devices drew each side as its own tap, with the two vertical sides stopping 0.3 um short of the horizontal ones so that their contact arrays keep their spacing. The pSD of each side enclosed only its own Activ, so the kit's deck found four pSD.b violations (pSD space or notch under 0.31 um), one at each corner, where the pSD of a vertical side ended 0.1 um from that of the horizontal side.

## Fix

The ring now draws pSD and Activ over the whole length of both vertical sides, and only the contact arrays stop short of the corners. The ring is one pSD region and the deck passes.
