# Sequencer clock trees over their power

The first routed sequencer drew 12.2 uW at the typical corner and 1 MHz, and 5.4 uW of it was in the clock trees. The tree builder had chosen clkbuf_16 cells for both trees, although they serve only 108 registers on `clk` and 8 on `cmp`, and a 1 MHz clock has no use for the skew that large buffers buy.

The flow's configuration now limits the tree builder to clkbuf_2 and clkbuf_4 (CTS_BUF_LIST). With the same switching activity (OpenSTA's defaults, `cmp` counted as a 1 MHz clock) the clock group fell from 5.4 to 2.8 uW and the total from 12.2 to 9.6 uW. Setup and hold slack stayed positive at both corners, and detailed routing ended with no violation.

The figure that the flow bench prints, 7.3 uW, counts `cmp` at its real rate of two edges a slot and the data inputs at an activity of 0.02. Of it, 4.4 uW is the internal power of the 116 registers, most of it at their clock pins, which no flow setting removes. Only fewer registers or a gated clock in the RTL would lower it.
