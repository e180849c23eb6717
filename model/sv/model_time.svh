// Simulation time in seconds, and the wait until a pending event (at least one precision step,
// so that every wait advances). Included inside each model and harness module after
// `import pll_model_pkg::*`. A package function would serve too, but Icarus reads $realtime there
// in the precision's unit instead of the nanosecond.
function automatic real now_s();
  return $realtime / NS;
endfunction

function automatic real later(real due_s);
  return due_s - now_s() > PRECISION_S ? due_s - now_s() : PRECISION_S;
endfunction
