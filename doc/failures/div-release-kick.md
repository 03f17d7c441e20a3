# div2 output kicked at reset release

At ss_hot, in the 200 ns reset hold bench with clk stopped low, the dynamic output node of div2 jumped from 0 to 0.21 V when rst fell and then floated there until the first clk edge. The reset pfet sat between the data pfet and the supply, so releasing it charged the data pfet's channel and source, which coupled into its gate (the dynamic node). The data pfet was moved to the supply end of the stack, where its source and drain are already at vdd during reset, and the kick dropped to -0.02 V.
