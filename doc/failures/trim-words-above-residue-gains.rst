Trim words above the transistors' residue gains
===============================================

In the trim bench at tt (d234a33, extracted array, schematic blocks, 24.2 CPU
minutes) the model's trim gave 1.999817 for both paths, against residue gains of
1.999521 (path A) and 1.999569 (path B) on the drawn array, 0.015% and 0.012%
above them. The trim finds the gain of an ideal model within 0.001%, so the gap
came from the model's parameters and from the residue fit.

The model's array run drove one plate at a time and read the current of that
plate's own top plate only. In amplify the other path samples the output, so its
Cs and Cf plates move from where they stood when the amplifying path's top plates
opened (its reference level and the previous residue) to the output. The
extracted array couples them onto the amplifying path's top plates by 0.053 and
0.052 fF differential (0.055 and 0.046 fF onto path B). The gain becomes
(Cs + Cf + Xf) / (Cf + Xs + Xf), and a term of Xs times the other path's last
reference level, 61 uV for path A and 63 uV for path B, follows that path's
previous decision.

The array run now reads the current of all four top plates for every plate drive,
the model takes Cs, Cf and the couplings as differential terms of that matrix,
and its charge transfer carries the other path's plate voltages from the opening
of the top plates. The known-edit check of the trim bench now moves only the
share of Cs that the edit widens (95.89%, the rest being 21.4 fF of plate wiring),
and the edit itself is sized with the kit's MIM equation, which has no perimeter
term (the old equation widened the units by 1.0036% for 1%).

The trim bench at tt on e75e6a1 (24.5 CPU minutes) gives the results in the table
below, each against the residue gain of the same netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - d234a33
     - e75e6a1
   * - drawn path A, trim against residue gain
     - +0.0148%
     - -0.0005%
   * - drawn path B
     - +0.0124%
     - -0.0029%
   * - edited path A
     - +0.0009%
     - -0.0199%
   * - edited path B
     - +0.0228%
     - +0.0043%
   * - path A against the known edit
     - -0.0154%
     - +0.0020%
   * - path B against the known edit
     - +0.0140%
     - +0.0016%

The terms of the remaining difference between the words and the transistors are
given in the table below, for the drawn array at tt. The first four are the
model's, from its parameters. The residue fit of the bench takes a level for each
decision but no term for the other path's previous decision, so on two inputs it
reads the gain low, on the model's own residues as on the transistors'. The last
rows come from residue runs of eight inputs (40 residue pairs a path, 26 CPU
minutes each at the bench's tolerance) fitted with the previous decision as a
further term, on the extracted and on the schematic array.

.. list-table::
   :header-rows: 1

   * - Term
     - Path A
     - Path B
   * - coupling of the other path's plates (now in the model)
     - -0.0151%
     - -0.0150%
   * - cross-side terms of each path's own units (now in the model)
     - -0.0009%
     - -0.0007%
   * - OTA gain of 94.5 dB at the middle of the swing
     - -0.0048%
     - -0.0048%
   * - trim word against the model's own gain
     - -0.0036%
     - -0.0041%
   * - two-input fit without the previous decision, on the model's residues
     - -0.0195%
     - -0.0167%
   * - transistors over the model, extracted array, eight inputs
     - +0.0173%
     - +0.0117%
   * - transistors over the model, schematic array, eight inputs
     - +0.0098%
     - +0.0107%
   * - the same at reltol 2.5e-5 (53.7 CPU minutes)
     - +0.0113%
     - +0.0127%
   * - extracted over schematic array, transistors (model)
     - -0.0087% (-0.0162%)
     - -0.0147% (-0.0157%)

The fit with the previous decision finds 66 and 69 uV for that term on the
extracted array, against the model's 61 and 63 uV, and 14 and 16 uV on the
schematic array, which has no coupling. At reltol 2.5e-5 the schematic array's
fit leaves 1.7 uV rms, against 16 to 21 uV at the bench's tolerance, which moves
the gains by -0.0015% and -0.0021%. The transistors therefore hold a gain term of
about +0.012% that the model lacks and that does not come from the array. It was
not traced further.

On the bench's two inputs the residue fit without the previous decision reads the
transistors' gains 0.0205% (path A) and 0.0129% (path B) below the eight-input fit
with it. With the coupling in the model, the trim lies -0.0036% and -0.0041% from
the model's gain, the model 0.0173% and 0.0117% below the transistors, and the
fit 0.0205% and 0.0129% below them, which sums to the bench's -0.0005% and -0.0029%.
Before, the missing coupling (-0.016%) and the stage's own term (+0.012%) nearly
cancelled, and the fit's reading low made the gap.
