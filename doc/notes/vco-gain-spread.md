# VCO gain spread

With four equal slices at 0.9, 1.2, 1.5 V and vdd the slope over the window ran from 35 to 72 MHz/V, and the upper four bands were 20% steeper than the lower four. Each slice's slope is a bump about 0.75 V wide under the tank swing, centred near vctrl = Vbias − 0.85 V because of the body effect. Since no bias can exceed vdd, the top of the window always lies on the falling side of the last bump, and the sum of the bumps is humped in the middle.

The slices were regrouped so that most of the varactor sits at vdd (two at 0.9 V, one at 1.3 V, three at vdd). The gain of a fixed varactor grows as the cube of frequency across the bank, so two extra slices are active in bands 0 to 3 only. One of them is biased at vdd because at ss_1v71_85c the vdd taps fall to 1.71 V and the lowest band lost its slope at the top of the window (39 MHz/V). The gain now stays within 46.0 to 79.2 MHz/V at the three corners, with a hump of about 1.5 to 1 inside a band.
