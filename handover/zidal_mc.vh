// handover/zidal_mc.vh -- included inside each model of handover/zidal.v (module scope).
// MC and SEED: the module's parameters, or the run's plusargs +mc=<0|1> and +seed=<n> when given
// (a bench compiles once and runs its points by plusargs); each instance draws from its own
// stream, seeded from SEED and its instance number INST, so a run is repeatable.
  function integer zidal_mc(input integer p);
    integer v; begin v = p; if ($value$plusargs("mc=%d", v)) ; zidal_mc = v; end
  endfunction
  function integer zidal_seed(input integer p, input integer inst);
    integer v; begin v = p; if ($value$plusargs("seed=%d", v)) ; zidal_seed = 1 + v * 1000003 + inst * 7919; end
  endfunction
