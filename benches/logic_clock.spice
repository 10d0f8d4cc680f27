* logic clock input
* The logic's clock tree is not built yet, so its input is estimated from the flow platform's clock wire
* (0.145 fF/um) and the kit's Liberty. The pin sees 300 um of route and the tree's root, which is taken as
* sg13g2_buf_16, the kit's largest buffer, with 17 fF of input. The root drives the tree's first level, four
* sg13g2_buf_8 inputs and 400 um of wire. The levels below the root, and their insertion delay, are not here.
.subckt logic_clock ref_clk clock vdd vss
cw_route ref_clk vss 43f
xroot clock ref_clk vdd vss sg13g2_buf_16
cw_tree clock vss 92f
.ends logic_clock
