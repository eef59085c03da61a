// gr_tap, gr_fill1, gr_fill2: no logic. Phase tracks pass through; VDD/VSS are ties only.
module gr_tap (inout PHI1, PHI2, PHI1B, PHI2B, VDD, VSS);
endmodule
module gr_fill1 (inout PHI1, PHI2, PHI1B, PHI2B, VDD, VSS);
endmodule
module gr_fill2 (inout PHI1, PHI2, PHI1B, PHI2B, VDD, VSS);
endmodule
