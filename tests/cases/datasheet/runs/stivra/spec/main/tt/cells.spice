* The cells of bench main
* stivra_core, extracted by the project
* stivra_core
.subckt stivra_core A B
R1 A B 1k
.ends
* stivra_bias
.subckt stivra_bias A B
R1 A B 1k
.ends
