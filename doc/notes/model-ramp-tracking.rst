No band step over the temperature ramp at tt
============================================

1. Failure
----------

The model bench's temperature ramp (-40 to 125 C and back at 20 C per ms)
takes no band step at tt, against the ramp_tracking row's one step at
least, while ss and ff step once each (sign-off run, model with the
parameters of the schematic netlists). The loop stays locked with no flag at
every corner.

2. Cause
--------

The oscillator of the third band set tunes about 12% either way across the
drift window, and at tt one band drifts about 19% in frequency from -40 to
125 C. A band that locks below VMID at -40 C then reaches 125 C before
vctrl passes VH, so the window comparators never ask for a step. The first
loop's oscillator tuned only 5 to 10% either way, and its ramp stepped
three times.

3. Status
---------

Open, first attempt. A step is not needed at tt for lock, which holds over
the whole ramp, but the row asks drift tracking to act at every corner. A
search that keeps the band whose lock point at the cold end lies nearest
VMID, or a narrower tuning range, would bring the step back. Neither has
been tried.
