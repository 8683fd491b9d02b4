# scgen: output common mode 70 mV low

The first common-mode loop sensed the outputs with two LVT pairs against VREF and controlled a third of the folding current.
Its transconductance was low, and the fixed PMOS sources lost 5% of their current to channel-length modulation, so the output common mode sat 70 mV below VREF and sagged by another 54 mV at the signal peaks, where the sense pairs are far from balance.

The loop now controls 36 of the 48 uA in each folding branch, the PMOS diodes of the fixed and controlled sources are low-voltage cascoded through VCP so that they see the same drain voltage as the folding devices, and the sense-pair tails were set to 9 uA to center the tt point.
The DC common mode is now 0.901 V at tt, 0.892 V at ss_cold and 0.908 V at ff_hot. The average over a period is 0.898, 0.887 and 0.908 V (scgen_tran), because the sense pairs still compress at the peaks.
The common-mode loop keeps 83 to 91 degrees of margin (`benches/signoff/loops/scgen.sp`).
