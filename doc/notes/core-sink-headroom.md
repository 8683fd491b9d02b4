# Sink cascode bias after the longer sink units

Moving the sinks to L = 8 units raised their Vdsat to 0.23 V, while the cascode bias still left them 0.25 V of Vds. The sinks sat at the edge of saturation with an output conductance of 44 uS, and the output impedance at tt fell from 3.37 to 1.55 MOhm (zout bench, schematic).

The cascode bias diode went from L = 4 to L = 8, which lifts vcasc from 1.01 to 1.21 V at tt and gives the sinks 0.42 V of Vds. The output impedance went back to 3.7 MOhm at tt and 2.7 MOhm at ss_cold and ff_hot, worst case over the output at +/-50 uA and OFS 0 and 31.
