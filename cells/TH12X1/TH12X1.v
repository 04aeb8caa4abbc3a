`timescale 1ns/1ps

primitive TH12X1_table (Q, A, B);
  output Q;
  input A, B;

  table
    // A B : Q
       0 0 : 0 ;
       1 ? : 1 ;
       ? 1 : 1 ;
  endtable
endprimitive

module TH12X1 (A, B, Q);
  input A, B;
  output Q;

  TH12X1_table model (Q, A, B);

  specify
    (A => Q) = (0.1505, 0.1629);
    (B => Q) = (0.1562, 0.1651);
  endspecify
endmodule
