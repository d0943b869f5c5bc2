** the cell csa as its compiled Verilog-A model, for testbenches that load build/va/csa.osdi
.subckt csa in out vdd vss ikrum ibias
.model csa_va csa_model
Ndut in out vdd vss ikrum ibias csa_va
.ends
