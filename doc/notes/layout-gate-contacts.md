# Layout gate contacts

The first DRC run of the drawn core (`signoff run signoff/stivra_core.toml --only drc`, 2026-12-23) found 81 KLayout and 245 Magic errors of metal1 minimum area (m1.6, met1.6). They were the bottom gate contacts of the two output PMOS (L = 0.25 um, 24 fingers). Below L = 0.26 um the kit's generator staggers the gate contacts between the top and the bottom of the fingers. We asked for a contact on both ends of every finger, so that one metal1 bar along the top joins all the gates, and the bottom pads were left as islands of 0.067 um2.

Every transistor is now generated with `botc 0`, so gate contacts are drawn at the top only. With the bottom contacts gone the generator moves the fingers up inside the guard ring, and strips and gate bars placed from the middle of the cell missed by 0.18 um: the next run gave 257 KLayout and 7802 Magic metal1 spacing errors (m1.2, met1.2). The script now measures from the top of the cell (guard ring, then gate pads, then strips), and the same run reads no error.
