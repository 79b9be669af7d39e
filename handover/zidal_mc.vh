// handover/zidal_mc.vh -- included inside each model of handover/zidal.v (module scope).
// MC and SEED: the module's parameters, or the run's plusargs +mc=<0|1> and +seed=<n> when given
// (a bench compiles once and runs its points by plusargs); each instance draws from its own
// stream, seeded from SEED and its instance number INST, so a run is repeatable.
  integer seed, mc_on;
  function integer zidal_mc(input integer p);
    integer v; begin v = p; if ($value$plusargs("mc=%d", v)) ; zidal_mc = v; end
  endfunction
  function integer zidal_seed(input integer p, input integer inst);
    integer v; begin v = p; if ($value$plusargs("seed=%d", v)) ; zidal_seed = 1 + v * 1000003 + inst * 7919; end
  endfunction
  // one mismatch draw: normal with standard deviation sigma (ps) when MC is on, else 0
  function real draw(input real sigma);
    draw = mc_on ? sigma * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
  endfunction
