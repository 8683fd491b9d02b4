# Icarus: task outputs into another module's arrays

The model's testbench first read its parameter file with a task whose output argument was an element of an array in the model instance (read("weight_on_p0", chain.weight_on_p[0])). Icarus 13 compiled it without a warning and then crashed with a segmentation fault before the first time step. A function that returns the value, assigned as chain.weight_on_p[j] = read(...), runs correctly, so the testbench reads every parameter that way.
