Model block run without the start-up file
=========================================

Two runs of bench/model.py at tt on the same commit (d234a33, schematic blocks with
the extracted array) gave different figures: DNL 0.382 and 0.424 LSB, SNDR 59.58 and
59.71 dB, with the same INL of 0.351 LSB. The decks, the kit header and the netlists
of the two runs were identical. In the first run the log of the blocks deck began
with "No compatibility mode selected", and the OTA gain curve read 89.5 to 92.5 dB
against 92.0 to 94.5 dB in the second, with Cin 166.9 fF against 172.2 fF, tau
4.03 ns against 3.92 ns and an OTA noise of 189 uV against 178 uV.

The model's two block decks ran side by side in one folder, and run_ngspice writes
.spiceinit into the folder of each run. When the second write truncated the file
while the first ngspice was reading it, that ngspice ran without hsa compatibility,
its thread count or its XSPICE tolerance. In that first run 1 of the 18 block runs
(the nominal die, not the 8 mismatch samples) was hit.

The comparator deck now runs in a folder of its own, and a block run whose log
reports no compatibility mode stops with an error. A third run at tt on the split
code (f2b1cbb, 2.4 CPU minutes) gave the second run's parameter file and records bit
for bit. Which block runs of earlier CI runs were hit is not known.

run_ngspice itself now writes .spiceinit only when the file differs, and then in one
step (a staged copy renamed over it), so no run anywhere can read it half written
(test_spiceinit_is_written_once_and_kept).
