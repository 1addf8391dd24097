# Trim DAC step error under mismatch

The figures in this note come from the trim DAC as first built, with the law (240 + code)/256, w=4 l=4 units and no cascodes (schematic netlists).

Our second version took the 16/256 and 8/256 legs as two and one units straight from IZ, and split only one unit eight ways for the three LSBs. It met the step-error row at every corner (below 0.01 LSB), but with the kit's mismatch switched on the largest step error reached 0.24 to 0.82 LSB over eight seeds at tt. The units run in weak inversion (gm/ID of 15 to 19), so one w=4 l=4 unit has sigma(dI/I) of about 2.5 %, which is 0.28 LSB on the 16/256 leg alone.

Larger units would fix this only at the cost of the IZ pole, because every device on IZ must be the same unit (the note Series stacks of the trim DAC unit).

Fix: the whole binary part comes from one block of four units split 32 ways. The step sizes then rest on the splitters, whose gates are not on IZ and cost nothing in speed. A mismatch of the four block units scales all steps together, which moves the trim range by a few tenths of a percent and leaves the steps equal. Over ten seeds the largest step error is now 0.15 to 0.48 LSB. Splitters of w=4 l=8 halved it again in a trial with two seeds but lengthened settling at 1 uA to about 0.3 us, so we kept w=2 l=4.
