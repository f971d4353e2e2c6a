Planted faults
==============

Each planted fault is a patch in tests/faults that signoff applies to a copy of the project.
The copy is built again and must fail the named check, while the product passes it. The
first lines of every patch say that it is a deliberate test bug.

===================  ===================================  ==============================  ===================
patch                slip                                 caught by                       configuration
===================  ===================================  ==============================  ===================
sae_in_write         the read gate of the SAE chain       read_mismatch (read_mc)         signoff/sibra.toml
                     takes ISO in place of WE, so SAE
                     fires in writes
sae_chain_short      the SAE chain is typed out with 6    read_split (read_mc)            signoff/sibra.toml
                     stages in place of 10
mim_plate_open       the q MIM's top plate is cut off     lvs                             signoff/sibra_array.toml
                     the VSS band in every tile
ready_early          the sequencer goes from retain to    logic_bench (ctrl_tb)           signoff/sibra.toml
                     active at edge 0
===================  ===================================  ==============================  ===================

The short SAE chain
-------------------

The read split must be at least 100 mV at SAE in every read_mc sample. With the patch
applied, ``signoff sim signoff/sibra.toml read_mc --corner C --samples 0 --at vdd=1.08``
(nominal sample, tile wire loads) gave a smallest split of 63.7 mV at typ, 55.5 mV at slow
and 65.0 mV at sf, all reads still correct. A chain only two stages short (8 stages) still
gave 119.0 mV at slow and 122.4 mV at sf, which the row passes, so the planted slip takes four
stages out.

The fault also moves the model. ``signoff sim signoff/sibra.toml model --corner typ`` on the
patched copy gave a SAE delay of 0.409 ns against 0.521 ns on the product, and a model read
access of 1.265 ns against 1.378 ns, since the SAE path sets the sense time at typ. The
transistor access deck moved with it (1.289 against 1.367 ns), so model_access alone would not
catch the slip.
