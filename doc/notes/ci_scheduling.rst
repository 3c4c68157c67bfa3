CI run past the opamp_ac time-out
=================================

In the fresh-clone CI run of 2c25be6, the core configuration's opamp_ac at fast_hot did not finish within the deck's default 30 minutes, and the core configuration ended SIGNOFF FAIL. That run was stopped there.

Cause: that commit ran the model's block runs at the default priority, beside the macro's 40 runs at once. About 45 simulations shared the 8 cores, and each ran at a fraction of its speed (an offset run that takes 33 s beside a few others had used more than 2.5 CPU minutes after 12 minutes). At fast_hot every operating point of opamp_ac goes through gmin and source stepping (16 cases, three solves each). Alone it takes 5.7 minutes of wall time beside three other runs. In the CI run of 381df3d it took 22 minutes.

Fix: the model's block runs (model_trim samples and model_match's block decks) run at niceness 10 again, as in 381df3d, and opamp_ac has 60 minutes in both configurations. model_trim has 90, because its niced samples wait for the conversions. The CI runs of 5513a19 and 79cad94 passed, with the core's opamp_ac at fast_hot taking 17 minutes in the first.
