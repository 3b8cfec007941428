# Read energy over the limit

The first whole-macro energy run at tt (schematic, `signoff sim` of the energy bench) gave 0.477 pJ for a read after a read, against the specification's 0.4 pJ. The control block alone took about 264 fJ of it.

Cause: the control block and row decoder were sized for the plan's load estimates (0.3 pF on PRE_N, 35 fF on SAE_INT), while the drawn-up cells put about 85 fF on PRE_N including wire. The WLEN driver also fed sixteen large NAND3 stacks. In addition, SAE falling about 2 ns before CLK reopened the wordline for the rest of the high phase, which cost about 60 fJ.

Fix: the drivers are sized to the measured loads (load figures from block testbenches run by hand, schematic), the four rows of each high line share the WLEN and high devices of their pull-down stack, and a late copy of the sense-enable node (sae_late) keeps WLEN closed when SAE falls shortly before CLK. The energy bench then gave 0.345 pJ, as did the CI run of commit 471abd5. A SAE that falls well before CLK still reopens the wordline, which a state element set by SAE_INT would prevent.
