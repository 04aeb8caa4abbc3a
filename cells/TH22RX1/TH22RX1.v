`timescale 1ns/1ps

primitive TH22RX1_table (Q, A, B, R);
  output Q;
  reg Q;
  input A, B, R;

  table
    // A B R : Q : Q+
       0 0 ? : ? : 0 ;
       0 ? ? : 0 : 0 ;
       1 1 0 : ? : 1 ;
       1 ? 0 : 1 : 1 ;
       ? 0 ? : 0 : 0 ;
       ? 1 0 : 1 : 1 ;
       ? ? 1 : ? : 0 ;
  endtable
endprimitive

module TH22RX1 (A, B, R, Q);
  input A, B, R;
  output Q;

  TH22RX1_table model (Q, A, B, R);

  specify
    (A => Q) = (0.2159, 0.2455);
    (B => Q) = (0.2141, 0.2408);
    (R => Q) = (0.3230, 0.2303);
  endspecify
endmodule
