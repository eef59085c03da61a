// gr_drvsw1: driver switches: A and B joined while EN_N = 1 and EN_P = 0, apart otherwise.
// Hand-written model; ports as the layout's pins. The enables come in complementary pairs (the
// sequencer drives them so); a lone enable (one device of the gate) is not modelled.
module gr_drvsw1 (inout A, B, input EN_N, EN_P, inout PHI1, PHI2, PHI1B, PHI2B, VDD, VSS);
  wire on = EN_N & ~EN_P;
  tranif1 t (A, B, on);
endmodule
