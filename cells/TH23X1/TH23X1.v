`timescale 1ns/1ps

primitive TH23X1_table (next, A, B, C, state);
  output next;
  input A, B, C, state;

  table
    // A B C state : next
       0 0 0 ?     : 0 ;
       0 0 ? 0     : 0 ;
       0 ? 0 0     : 0 ;
       1 1 ? ?     : 1 ;
       1 ? 1 ?     : 1 ;
       1 ? ? 1     : 1 ;
       ? 0 0 0     : 0 ;
       ? 1 1 ?     : 1 ;
       ? 1 ? 1     : 1 ;
       ? ? 1 1     : 1 ;
  endtable
endprimitive

module TH23X1 (A, B, C, Q);
  input A, B, C;
  output Q;
  wire next;
  reg state;

  // take the next state only once every input of this time step has arrived: the table sees inputs
  // that switch together one at a time, in an order of the simulator's own
  TH23X1_table model (next, A, B, C, state);
  always @(next) #0 state = next;
  buf drive (Q, state);

  specify
    (A => Q) = (0.2553, 0.3889);
    (B => Q) = (0.2736, 0.3959);
    (C => Q) = (0.2651, 0.3907);
  endspecify
endmodule
