`timescale 1ns/1ps

primitive TH33X1_table (next, A, B, C, state);
  output next;
  input A, B, C, state;

  table
    // A B C state : next
       0 0 0 ?     : 0 ;
       0 ? ? 0     : 0 ;
       1 1 1 ?     : 1 ;
       1 ? ? 1     : 1 ;
       ? 0 ? 0     : 0 ;
       ? 1 ? 1     : 1 ;
       ? ? 0 0     : 0 ;
       ? ? 1 1     : 1 ;
  endtable
endprimitive

module TH33X1 (A, B, C, Q);
  input A, B, C;
  output Q;
  wire next;
  reg state;

  // take the next state only once every input of this time step has arrived: the table sees inputs
  // that switch together one at a time, in an order of the simulator's own
  TH33X1_table model (next, A, B, C, state);
  always @(next) #0 state = next;
  buf drive (Q, state);

  specify
    (A => Q) = (0.2260, 0.3626);
    (B => Q) = (0.2297, 0.3735);
    (C => Q) = (0.2230, 0.3619);
  endspecify
endmodule
