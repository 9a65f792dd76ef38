## Reference trim

The first trim resistor used segments of 11.33, 6.85, 3.43 and 1.71 um. Every res_high_po instance carries a fixed head at its contacts, so the bits weighed 1 : 1.59 : 2.76 and fc at tt stepped unevenly (4.72 to 4.85 MHz from code 3 to 4, then 4.85 to 5.54 MHz). The fixed part and the bits are now built from twelve copies of one 1.31 um segment (five fixed, then one, two and four for bits 0 to 2). Eight units on code 4 keep the tt current within 0.4 % of the earlier cut, and fc at tt now steps 3.13, 3.48, 3.88, 4.33, 4.83, 5.45, 6.04 and 6.15 MHz over codes 0 to 7 (ac bench, schematic). The trim search picks code 4 at tt, 6 at ss and 2 at ff.

The top step is small because the filter itself flattens above about 6 MHz at tt, not because of the resistor. At ss the codes 6 and 7 read 5.02 and 5.48 MHz, which leaves about 5 % of fc before the search would move to code 7. Six fixed units (1.03 um segments) would cut the code 7 current by a further 12 %, but they leave only about 2 % of fc at ss (4.85 and 5.32 MHz on codes 6 and 7).

## Start-up on code 7

On code 7 at ff_hot the loop runs near 120 uA, and its PR units, M1 and the M1 cascode sit in triode below about 1.9 V. The copy current in the mirror bank then rises with vdd and is 6 % short of its final value at 1.78 V, so the 100 us ramp settles only about 9.8 us after the 1.62 V crossing. The equal-segment trim keeps the code 7 current where it was, so this figure has not moved. In an operating-point sweep of the whole IP, six fixed trim units cut the shortfall at 1.78 V to 3.7 %, and XM7 at L = 8 um cut it to 4.3 % but lowered the loop current by 4.5 % and XM8's shift from 0.54 V to 0.30 V at tt. Neither is in this cut.
