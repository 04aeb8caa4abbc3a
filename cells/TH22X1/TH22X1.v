`timescale 1ns/1ps

primitive TH22X1_table (next, A, B, state);
  output next;
  input A, B, state;

  table
    // A B state : next
       0 0 ?     : 0 ;
       0 ? 0     : 0 ;
       1 1 ?     : 1 ;
       1 ? 1     : 1 ;
       ? 0 0     : 0 ;
       ? 1 1     : 1 ;
  endtable
endprimitive

module TH22X1 (A, B, Q);
  input A, B;
  output Q;
  wire next;
  reg state;

  // take the next state only once every input of this time step has arrived: the table sees inputs
  // that switch together one at a time, in an order of the simulator's own
  TH22X1_table model (next, A, B, state);
  always @(next) #0 state = next;
  buf drive (Q, state);

  specify
    (A => Q) = (0.1879, 0.2208);
    (B => Q) = (0.1828, 0.2159);
  endspecify
endmodule
