# vco_core: tail column short of the tail wire after the mirror shrank

With the tail mirror at 1500/0.52 um in six rows, the first drawing failed lvs of vco_core. Port tail lacked one sg13_lv_pmos source/drain, and every drain of the six rows sat on a net of its own. The Metal3 column that joins the rows' drain buses ran from the first row to the top of the last one, and the tail wire from the PMOS pair's well tie meets that column at the pair's height. The nine rows at 0.78 um had reached past that height, so the column had always met the wire. The six shorter rows stop below it.

## Fix

The column now runs from the first row up to the higher of the last row's drain bus and the top of the tail wire. lvs of vco_core matches 42 devices and 14 ports.
