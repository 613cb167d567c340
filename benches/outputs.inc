* each output loaded by a flip-flop's D pin and 10 fF of wire
xload0 lq0 lqn0 0 q0 vdrv vdrv 0 sg13g2_dfrbp_1
xload1 lq1 lqn1 0 q1 vdrv vdrv 0 sg13g2_dfrbp_1
xload2 lq2 lqn2 0 q2 vdrv vdrv 0 sg13g2_dfrbp_1
xload3 lq3 lqn3 0 q3 vdrv vdrv 0 sg13g2_dfrbp_1
xload4 lq4 lqn4 0 q4 vdrv vdrv 0 sg13g2_dfrbp_1
xload5 lq5 lqn5 0 q5 vdrv vdrv 0 sg13g2_dfrbp_1
xload6 lq6 lqn6 0 q6 vdrv vdrv 0 sg13g2_dfrbp_1
xload7 lq7 lqn7 0 q7 vdrv vdrv 0 sg13g2_dfrbp_1
xwire0 q0 0 cparasitic c=10f
xwire1 q1 0 cparasitic c=10f
xwire2 q2 0 cparasitic c=10f
xwire3 q3 0 cparasitic c=10f
xwire4 q4 0 cparasitic c=10f
xwire5 q5 0 cparasitic c=10f
xwire6 q6 0 cparasitic c=10f
xwire7 q7 0 cparasitic c=10f
