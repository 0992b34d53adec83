# inv_4's A -> Y rise_power at point [6,6] (input_net_transition 1.5 ns, load 0.32 pF) under the old
# internal-energy convention (C_L * VDD^2 taken off an output still short of its rail at the window's
# end), as lib/kompa__<corner>.lib held them at 36c654f; tests/signoff/test_energy_convention.py plants
# them into the check and expects a failure (issue 49). Values in pJ.
[tt_025C_1v80]
rise_power = 0.0160331

[ss_100C_1v60]
rise_power = 0.0114754
