# End-band count of the transcription

## Failure

With the end-band time-out of revision 4, every logic bench case whose target lies beyond the band range (range_high, range_low and the four range_beyond cases) stopped at its first difference between the RTL and the transcription: model/controller.py set cal_fail one cycle before clockgen_ctrl did, at cycles 2,070 to 2,074 of those runs. Both count 2,048 cycles in an end band, so the flag itself is set in both.

## Cause

band_search counts a cycle when the registered wire count is 0 or 14. BandSearch.clock in the transcription updates its wire count first and then reads the end band from it, so it also counts the cycle whose band step enters the end band and reaches the time-out one cycle early. A scratch copy of the bench, comparing the RTL's end_count with the transcription's each cycle, showed the first difference on the cycle that entered band 0.

## Fix

The transcription takes the end band from the wire count before the step, as the RTL does, and tests/test_controller.py runs a stream into the top band that checks it. With that change all six cases pass, with cal_fail at cycles 2,071 to 2,075.
