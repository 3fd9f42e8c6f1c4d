* test-mode steering of one copy current

.subckt steer vdd vss in outa outb te teb

* normal path, on while te is low
* small on purpose: the drop only eats cascode headroom, the gate load lands on an integrating node
xna in teb outa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa in te outa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* test path, on while te is high
xnb in te outb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb in teb outb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
cwin in vss 10f
cwa outa vss 5f
cwb outb vss 5f
.ends
