# Filter loop deck: copies coupled through VREF

The first version of the stability bench's filter deck (`benches/signoff/loops/lpf.sp`) gave the CMFB loops 17 deg (lpf1) and 3 deg (lpf2) of phase margin at tt.
Every copy of the cascade shared one VREF node behind its 1 kOhm resistor and one V_CMD node behind 10 kOhm, and the 1 A current injections of the other copies moved those nodes through the gate capacitance of the CMFB pairs.
Each copy now has its own source resistors from the ideal sources, so the copies are independent, and the same loops read 84 deg and 81 deg.
