# Band overlap lost at the slow corner

## 1. Failure

With a 1.2 µm square unit capacitor, signoff sim of the ring bench at the slow corner gave an overlap of 3.57 %, below the 5 % limit, while the fast corner reached down to 437 MHz. At the slow corner each band spans only about 13 % over the control window, and the larger unit made the first band steps close to 8 %.

## 2. Fix

The unit capacitor was cut to 1.0 µm square, the smallest MIM width that the layout rules allow. The same bench then gave an overlap of 5.68 % at the slow corner, and the lowest frequency at the fast corner rose to 556 MHz, still under the 600 MHz limit.
