# Period measurement refused a settled record

The main bench first measured the output period over one period and then over one and a
half, taking the crossing level as the mean over the window. A window of one period
holds a single rising crossing, and the mean over one and a half periods of a 50 uA sine
sits up to 16 uA away from the DC level, so the bench stopped with "no whole output
period" on a good record. The crossing level is now halfway between the extremes in the
window, which needs no whole number of periods, and the trim record at tt gave
31.9985 clocks.
