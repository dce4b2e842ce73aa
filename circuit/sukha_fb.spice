* Gain-setting resistors of the inverting amplifier

.subckt sukha_fb in inn out vss

* 10 kohm each; L 29.6 at W 1 gives 10 kohm with the heads included
Xrin in inn vss sky130_fd_pr__res_high_po w=1 l=29.6
Xrf inn out vss sky130_fd_pr__res_high_po w=1 l=29.6

.ends sukha_fb
