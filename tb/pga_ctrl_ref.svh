// Reference model of pga_ctrl (Kahsep architecture, "Beyond the specification: the receive
// chain"), for the benches: the logic as the architecture states it, clock by clock, in whole
// numbers, with no registers, gates or thermometer decoder of its own.
//
//   level    the gain code the PGA stands at, 0 to 7
//   goal     the code it heads for
//   hold     rising edges still to pass before the logic acts after reset is released
//
// ref_reset()   rst_n low: level and goal 0 at once, and two edges of hold once it rises
// ref_edge()    one rising clock edge with rst_n high and the inputs as sampled there:
//               an ld takes gain_set as the goal, then the level moves one code toward it
// ref_g()       the thermometer word the level stands for: its low `level` bits set
// ref_idle()    nothing can change at the next edge unless ld is high

int ref_level;
int ref_goal;
int ref_hold;

task automatic ref_reset();
  ref_level = 0;
  ref_goal  = 0;
  ref_hold  = 2;
endtask

task automatic ref_edge(input bit ld_in, input int gain_set_in);
  if (ref_hold > 0) begin
    ref_hold = ref_hold - 1;
  end else begin
    if (ld_in)
      ref_goal = gain_set_in;
    if (ref_level < ref_goal)
      ref_level = ref_level + 1;
    else if (ref_level > ref_goal)
      ref_level = ref_level - 1;
  end
endtask

function automatic logic [6:0] ref_g();
  return 7'((1 << ref_level) - 1);
endfunction

function automatic bit ref_idle();
  return (ref_hold == 0) && (ref_level == ref_goal);
endfunction
