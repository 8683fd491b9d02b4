# Core source and sink balance

With the DAC fixed, the mean of the two outputs settled 78 mV below VREF at tt. The common-mode loop had to cut its correction from the nominal 5 uA to about 2.7 uA, which leaves little range for mismatch and corners.

The sink reference mirror had its drain at the NMOS diode, about 1.1 V below VDD, while the top sources sit near 0.5 V below VDD. Channel-length modulation at L = 1 um (about 6% per volt at gm/ID 17) made the sinks about 3% stronger than the sources.

The reference and sink-reference mirrors now have PMOS cascodes biased from pbc, which hold their drains near the Vsd of the top sources. The output mean now sits 18 mV above VREF at tt, -26 mV at ss_cold and +82 mV at ff_hot (core_tran runs). The ff_hot figure still reflects the supply dependence of the top sources' Vsd, which the cascodes do not follow.
