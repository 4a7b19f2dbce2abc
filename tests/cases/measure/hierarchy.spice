* hierarchy.spice: two levels of subcircuits in the forms the reader must take
.SUBCKT quarter A B
rq A B 4k ; the deepest resistor
.ENDS quarter

.subckt half IN OUT
* a comment line between elements
r1 IN mid 1k $ inline comment
r2 mid OUT
+ {2 * 1k}
xq mid
* a comment inside a continued line
+ OUT quarter
xdev OUT mid 0 0 sky130_fd_pr__nfet_g5v0d10v5 w = 2 l=12
.ends

.subckt pair IN OUT
xa IN centre half
xb centre OUT half
rload OUT 0 10k
.Ends pair
