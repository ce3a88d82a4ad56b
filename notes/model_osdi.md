# Model bench: the kit's devices were unknown to ngspice

The first deck that the model bench ran through the corner's header stopped with "Unknown model type psp103va"
and "Unable to find definition of model".

Cause: the header names the kit's model libraries only. The PSP and r3_cmc devices are compiled OSDI models that
ngspice loads from its start-up file, and a command bench's run folder has none.

Fix: the bench writes a .spiceinit into its run folder that sets one thread and loads every OSDI file of the kit
under PDK_ROOT, and it fails when it finds none.
