* pin pair case: ports only
.subckt pin_pair Aa Ab B Y VDD VSS
R1 Y VSS 1meg
.ends pin_pair
