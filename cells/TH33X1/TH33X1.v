`timescale 1ns/1ps

primitive TH33X1_table (Q, A, B, C);
  output Q;
  reg Q;
  input A, B, C;

  table
    // A B C : Q : Q+
       0 0 0 : ? : 0 ;
       0 ? ? : 0 : 0 ;
       1 1 1 : ? : 1 ;
       1 ? ? : 1 : 1 ;
       ? 0 ? : 0 : 0 ;
       ? 1 ? : 1 : 1 ;
       ? ? 0 : 0 : 0 ;
       ? ? 1 : 1 : 1 ;
  endtable
endprimitive

module TH33X1 (A, B, C, Q);
  input A, B, C;
  output Q;

  TH33X1_table model (Q, A, B, C);

  specify
    (A => Q) = (0.2260, 0.3626);
    (B => Q) = (0.2297, 0.3735);
    (C => Q) = (0.2230, 0.3619);
  endspecify
endmodule
