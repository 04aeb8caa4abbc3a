`timescale 1ns/1ps

primitive TH23X1_table (Q, A, B, C);
  output Q;
  reg Q;
  input A, B, C;

  table
    // A B C : Q : Q+
       0 0 0 : ? : 0 ;
       0 0 ? : 0 : 0 ;
       0 ? 0 : 0 : 0 ;
       1 1 ? : ? : 1 ;
       1 ? 1 : ? : 1 ;
       1 ? ? : 1 : 1 ;
       ? 0 0 : 0 : 0 ;
       ? 1 1 : ? : 1 ;
       ? 1 ? : 1 : 1 ;
       ? ? 1 : 1 : 1 ;
  endtable
endprimitive

module TH23X1 (A, B, C, Q);
  input A, B, C;
  output Q;

  TH23X1_table model (Q, A, B, C);

  specify
    (A => Q) = (0.2584, 0.3934);
    (B => Q) = (0.2778, 0.4017);
    (C => Q) = (0.2691, 0.3966);
  endspecify
endmodule
