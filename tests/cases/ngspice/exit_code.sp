* clean run that exits with 3
V1 a 0 1
R1 a 0 1k
.control
op
quit 3
.endc
.end
