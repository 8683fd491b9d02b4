# lpf: output common mode latched near ground

The first operating point of the lpf_ac testbench had both outputs of each section at about 0.03 V and the supply current of the output stages only.
The summing nodes follow the output common mode through R2, so a low output pulled them to 0.46 V, where the NMOS input pair has no headroom and carries no current.
The CMFB then still held the first-stage loads at about 2 uA, because the level-shift current of its diode ran through the diode itself, and with the pair off that current pulled X1 and X2 to VDD and kept the output stage sinking.

We moved the level shift to a source follower (xmf), so the diode carries only the CMFB pair current and the loads turn fully off when the sensed common mode is low.
Two 0.5 uA keepers (xmk1, xmk2) then pull X1 and X2 down and the outputs recover.
The lpf_tran testbench now starts both sections from power-down at 2 us and settles to the right amplitude at tt, ss_cold and ff_hot.
