// Real-number model of the driver's analog loop, a class a block.
package loop_model;

`include "params.svh"
`include "integrator.svh"
`include "integ1.svh"
`include "integ2.svh"
`include "carrier.svh"
`include "pwm_comp.svh"
`include "bridge_leg.svh"
`include "receiver.svh"
`include "half_loop.svh"
`include "driver.svh"

endpackage
