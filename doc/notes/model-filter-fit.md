# Model: filter elements from the AC run

The first filter measurement fitted R1, C1, C2, R3 and C3 to the transimpedance from the pump current to vtune alone. On a synthetic filter the fit matched that transimpedance to 1e-15 and still returned R1 0.3 % low and R3 12 % low, because that transfer has only four independent coefficients (the zero and three terms of the denominator). The loop gain was right, but the noise transfers of R1 and R3 depend on how the elements split.

The AC run of the lpf block now also writes the impedance at vctrl, and both are fitted together, which fixes every element. The test of the fit recovers each element within 0.1 % and sees R1 doubled. At typical the fit gives 12.51 kohm, 24.01 pF, 1.17 pF, 9.90 kohm and 0.349 pF with its real loads (varactor pair, window comparators and wire).

Figures from tests/test_characterise.py and `signoff sim signoff/pll.toml model --corner typical`, schematic.
