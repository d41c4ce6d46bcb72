# LX capacitance to ground pulled the floating transducer below ground

What failed: bench pwrstage (flip copy), tt. With a 16 pF MIM from each LX node to ground
(for the break-before-make gap, architecture section 5), closing A at the flip's start
charged LX_P from PT_P while SP and SN were both open. The floating C_P's common mode is
held only by ~100 pF of parasitics, so its common mode fell: PT_N reached -0.78 V (the
system's min_node_v row allows -0.8 V) and V_H dipped 0.4 V.

Cause: charge drawn from (or given to) a floating C_P through a capacitor to ground moves
both terminals together by Q / C_parasitic.

Fix: one MIM (103 um x 103 um, ~16 pF) between LX_P and LX_N. In the gap the inductor
current moves the two nodes apart (a differential move), which this capacitor slows just as
well; when A closes it charges from PT_P to PT_N, like a small part of C_P, with no
common-mode pull.
