// Fill, with no logic.
`timescale 1ns/1ps

`celldefine
module rodup_fill_2 ();
endmodule
`endcelldefine
