Logic bench failures
====================

Decision patterns missing from the stimulus
-------------------------------------------
With the random inputs spread over four parameter sets (one ideal, three with drawn
comparator offsets), the stimulus never gave stage 6 at D = 0 with a flash count of 0 or
3, and the bench stopped. Those pairs need a stage-6 threshold and a flash threshold
that happen to favour them. Over 40 seeds, four sets missed a pattern with 9 seeds, six
sets with 3, eight sets with 1 and ten sets with none, so the bench uses ten sets.

Zero wait between register changes
----------------------------------
The first run crashed in cocotb ("Timer argument time must be positive") when two
registers of a group drew the same change delay. The driver now changes both at once.
The bench reported the crash as a failed test and exited non-zero.
