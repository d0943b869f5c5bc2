** the cell csa as its compiled Verilog-A model, for testbenches that load build/va/csa.osdi
* The testbench chooses the corner with .param csa_corner, the row of designs/csa/csa_corners.va.
.subckt csa in out vdd vss ikrum ibias
.model csa_va csa_model
Ndut in out vdd vss ikrum ibias csa_va corner={csa_corner}
.ends
