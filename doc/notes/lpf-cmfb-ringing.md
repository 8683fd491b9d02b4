# lpf: CMFB diode loop rang

After the first-stage loads were enlarged for matching (W=12, L=3), lpf_tran at ss_cold took 45 s instead of 3 s and SFDR fell from 105 dB to 74 dB.
X1 of lpf1 differed by 30 mV between samples taken whole periods apart, so the section was not periodic.
The CMFB diode xmd, its follower xmf and the gate load on G form a local loop that the output-side loop probes of the stability bench's filter deck do not open.
With the larger gate load on G its phase margin was about 0 deg (loop opened at G in a scratch deck at ss_cold).

A 2 pF MIM capacitor from D to G (xcsh) carries D to G directly above a few MHz.
The local loop now keeps 64 deg at tt, 69 deg at ss_cold and 58 deg at ff_hot in the same scratch deck, and lpf_tran runs in 2 to 3 s at every corner.
The capacitor costs some CMFB phase margin, down to 50 deg for lpf2 at ff_hot in the stability bench's filter deck.
