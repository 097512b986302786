Converter offset of up to 20 LSB under mismatch
===============================================

The first run of the path gain bench over 16 mismatch samples at tt (schematic
with the extracted array, the CI run of commit a6d415c) judged the codes of its
two inputs against the ideal ones and failed five samples by up to 17 LSB. Both
inputs of a sample were off by the same amount, from -8 to +17 LSB, and the
fitted level V(0) of each path was the same in both paths, between -10 and
+20 mV of residue. The offset is therefore common to the two paths and comes
from the shared OTA, whose input-referred offset appears about twice in every
residue. It was not traced to single devices here. The note OTA offset under
mismatch traced by device group gives the later trace.

The specification reports offset untrimmed and sets no limit on it, so the row
convert_mismatch now judges each sample's codes around that sample's own
offset (the mean error of its two inputs), and the offset is reported beside
it as a stretch row at three sigma. A residue offset of 20 mV also takes 20 mV
of the redundancy's 150 mV from each threshold, which is why the comparator
thresholds and this offset are to be judged together once the comparator's
timing in the macro is mended.
