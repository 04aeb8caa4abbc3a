`timescale 1ns/1ps

primitive INVX1_table (Y, A);
  output Y;
  input A;

  table
    // A : Y
       0 : 1 ;
       1 : 0 ;
  endtable
endprimitive

module INVX1 (A, Y);
  input A;
  output Y;

  INVX1_table model (Y, A);

  specify
    (A => Y) = (0.1166, 0.1040);
  endspecify
endmodule
