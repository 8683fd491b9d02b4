# Common-mode loop range

With the first sinks, the mismatch of the sink reference alone moved the source-sink balance by about 1 uA per sink (sigma). The reference mirror on PG had 39 units at gm/ID 17 and the NMOS reference was 12/2 at 10 uA, and both errors are multiplied by eight on the way to the 80 uA sinks. Over 40 mismatch samples of the core alone the output mean moved by 41 mV sigma, and the worst samples used most of the DDA's +/-5 uA. The DDA tails also came from the beta multiplier, so the range shrank to about +/-3.6 uA at ss_cold while the imbalance it must absorb follows I_ref.

The sink reference now takes 156 PMOS units (40 uA) into 40 NMOS sink units, and the sinks are 78 of the same units each. The DDA tails come from an 8-unit mirror on PG, at 7.7 uA each, so the range is about +/-7.3 to +/-8.8 uA over the corners and tracks the currents it balances. Over the same 40 samples the correction moves at most 1.7 uA from its centre (ss_cold). The cmloop bench prints the range and the part in use at every corner and sample, and the row cm_correction_range holds the range to at least twice the use.
