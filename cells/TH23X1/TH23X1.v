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
    (A => Q) = (0.2553, 0.3890);
    (B => Q) = (0.2736, 0.3959);
    (C => Q) = (0.2651, 0.3907);
  endspecify
endmodule
