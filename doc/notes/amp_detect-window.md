# Threshold window of amp_detect

The first string put the lower tap 0.105·vdd and the upper tap 0.2·vdd above the detector bias. The vco bench read them at typical as 0.345 V and 0.538 V of tank amplitude, a ratio of 1.56, while one tail code moves the swing by a factor of 1.54 to 1.55 (0.225, 0.346, 0.534 and 0.830 V for amp = 0 to 3 in band 4 at 0.80 V). A swing just below the upper threshold could then fall below the lower one after a step down, and the lock rule would move the code up and down in turn.

The lower tap was first moved down by 4 of the 210 string units (to 0.086·vdd), with the upper tap kept in place. That gave 0.329 V and 0.550 V at typical (a ratio of 1.66), but 0.356 V and 0.546 V at ss_1v71_85c (1.53), where one code moves the swing by up to 1.62 (0.347 to 0.562 V from amp = 2 to 3). Moving the lower tap down by 3 more units (to 0.071·vdd) gave 0.339 V at ss, a ratio of 1.607 that still left no margin over that step, so it was moved down by 3 units again (to 0.057·vdd). That gave 0.325 V at ss (a ratio of 1.68), yet band 2 at vctrl 1.30 V then stepped from above 0.545 V at amp = 3 to 0.322 V at amp = 2. Near its start-up limit the slow corner's swing grows faster than the tail current, so the step from amp = 2 to 3 is the largest there. The tail segments were changed from 24, 34, 50 and 76 units to 24, 34, 54 and 76 units, which shortens that step and lengthens the step from 1 to 2 that only the typical and fast corners use, and the lower tap went down by 3 more units (to 0.043·vdd). The project row amp_detect_window holds the ratio at 1.6 or more at every corner. The row vco_trim_settles counts the band and vctrl points where the lock rule would still move the code after the start-up trim.
