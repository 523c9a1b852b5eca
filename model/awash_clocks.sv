// Raw clocks of the 100 ns frame, as the transistor benches drive them.
`timescale 1ns / 1ps

module awash_clocks (
    output logic phi_s,
    output logic phi1,
    output logic phi2
);

  // phi1 1 to 48 ns, phi2 51 to 98 ns, phi_s 6 to 45 and 56 to 95 ns
  initial begin
    phi_s = 1'b0;
    phi1  = 1'b0;
    phi2  = 1'b0;
    forever begin
      #1 phi1 = 1'b1;
      #5 phi_s = 1'b1;
      #39 phi_s = 1'b0;
      #3 phi1 = 1'b0;
      #3 phi2 = 1'b1;
      #5 phi_s = 1'b1;
      #39 phi_s = 1'b0;
      #3 phi2 = 1'b0;
      #2;
    end
  end

endmodule
