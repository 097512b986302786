Comparator thresholds outside the model's search
================================================

The block run that gives the model its comparator thresholds first searched
from 50 to 250 mV. A ladder whose threshold taps sit one unit from each end puts
the thresholds near 450 mV, and the search then stopped the model bench with an
error instead of handing the model the thresholds that the blocks have. The
search now spans 0 to 0.6 V in 15 halvings (18 uV), so any threshold within the
residue range is measured. With the taps misplaced, the model loses 932 codes
at tt (DNL 139 LSB, run of bench/model.py on a patched copy).
