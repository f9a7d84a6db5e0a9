# vco_core: trim range at the crossings

The trim segments were sized from the spread at the three corners. At the slow and cold crossing the untrimmed balance error was -11.4 mV and code 0 reached only +5.2 mV, 2.9 mV short of the comparator offset. The main pair was reduced from 26 to 23 um and the segments scaled from 1.05 to 1.25 um units, so code 16 keeps its width and its balance at typical (+0.6 mV). Code 0 now reaches +12.8 mV there.

The fast and hot crossing still fails (untrimmed +20.7 mV, code 31 at +4.4 mV), and the slow corner misses by 0.33 mV. Binary width segments give less range above the preset code than below it, so the fix needs a lower balanced code or segments that remove width (doc/crossings.md).

The figures come from `python3 -m scripts.crossings_vco`, schematic.
