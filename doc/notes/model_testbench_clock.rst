Clock of the model testbench
============================

The first model testbench set the clock period from the ``+fast`` plusarg in one initial block and started the clock in another.
When Icarus ran the clock's block first, the period was still zero, so the clock toggled forever at time 0 and nothing after it ran, including the ``$fatal`` of a bad parameter file, which then hung instead of stopping.
The clock block now reads the plusarg and sets the period itself before its first delay.
