`timescale 1ns/1ps

primitive TH22RX1_table (next, A, B, R, state);
  output next;
  input A, B, R, state;

  table
    // A B R state : next
       0 0 ? ?     : 0 ;
       0 ? ? 0     : 0 ;
       1 1 0 ?     : 1 ;
       1 ? 0 1     : 1 ;
       ? 0 ? 0     : 0 ;
       ? 1 0 1     : 1 ;
       ? ? 1 ?     : 0 ;
  endtable
endprimitive

module TH22RX1 (A, B, R, Q);
  input A, B, R;
  output Q;
  wire next;
  reg state;

  // take the next state only once every input of this time step has arrived: the table sees inputs
  // that switch together one at a time, in an order of the simulator's own
  TH22RX1_table model (next, A, B, R, state);
  always @(next) #0 state = next;
  buf drive (Q, state);

  specify
    (A => Q) = (0.2159, 0.2455);
    (B => Q) = (0.2141, 0.2408);
    (R => Q) = (0.3223, 0.2303);
  endspecify
endmodule
