# Layout MIM spacing

The same first DRC run of the drawn core gave 18 Magic errors of capm.11 (MIM to unrelated metal3, 1.34 um) and 3 KLayout errors of capm.2b_a (bottom plate to metal3, 1.2 um). Each MIM top plate is brought out on metal4 and dropped through via3 onto a small metal3 landing, and that landing sat 0.9 um above the capacitor. It now sits 1.8 um above the bottom plate, and the next run read no MIM error.
