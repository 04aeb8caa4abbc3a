`timescale 1ns/1ps

primitive TH22X1_table (Q, A, B);
  output Q;
  reg Q;
  input A, B;

  table
    // A B : Q : Q+
       0 0 : ? : 0 ;
       0 ? : 0 : 0 ;
       1 1 : ? : 1 ;
       1 ? : 1 : 1 ;
       ? 0 : 0 : 0 ;
       ? 1 : 1 : 1 ;
  endtable
endprimitive

module TH22X1 (A, B, Q);
  input A, B;
  output Q;

  TH22X1_table model (Q, A, B);

  specify
    (A => Q) = (0.1879, 0.2208);
    (B => Q) = (0.1828, 0.2159);
  endspecify
endmodule
