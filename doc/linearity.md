# Linearity measurement

The converter's DNL, INL, gain and offset rows are measured with the concurrent
histogram method of "Test Algorithm and Measurement of Housekeeping A/D Converter"
(section 4.2), run on a behavioural model of the converter. The model is the loop
(`spangen.linearity.loop`), fed with branch currents and comparator offsets that the
linearity bench measures on one extracted mismatch sample. The same figures computed
exactly from the 255 code transitions (`spangen.linearity.transitions`) are the
reference that the histogram is tested against.

## The histogram

The input is a ramp of 6800 samples from -0.5 to +1.5 full scale (I_ref = 50 uA), one
sample at the centre of each of 6800 equal steps. Half of the ramp covers full scale,
so an ideal converter collects 3400/256 = 13.28125 samples a code. Codes 0 and 255
hold the clipped ends of the ramp and are left out of DNL and INL.

| Figure | Definition | Equation of the paper |
|---|---|---|
| LSB_avg | (6800 - n0 - n255)/254 samples | 10 |
| DNL(n), n = 1 to 254 | (N(n) - LSB_avg)/LSB_avg | 11 |
| INL(n) | DNL(1) + ... + DNL(n) | 12 |
| gain_error_pct | (1 - LSB_avg/13.28125) x 100 | 14 |
| offset_error_pct | (n0 - n255)/6800 x 100 | 20, see below |

N(n) is the number of samples that read code n, and n0 and n255 are the counts of the
end codes. The paper's eq. 20 gives (n0 - n255)/3400 in volts, for a 4 V ramp over a
2 V full scale, so the same counts are divided by 6800 to give a share of full scale. A
converter shifted up by 2 LSB reads n0 - n255 = 53, which is 0.78 % of full scale.

The figures carry the same names as those of `spangen.linearity.transitions`
(dnl_max_lsb, dnl_worst_code, inl_max_lsb, inl_worst_code, gain_error_pct,
offset_error_pct and linear_pass, with per-code dnl and inl arrays), so you can compare
the two line by line. linear_pass is 1 when DNL is at most 0.75 LSB and INL at most
1.0 LSB. The transition-level reference takes code widths against their mean over
codes 1 to 254, and its offset is ((T1 + T255)/2 - 128 LSB)/256 of full scale, the
paper's mid-range definition.

### Resolution

One count is 1/13.28 = 0.075 LSB, and that is the resolution of every DNL figure. The
DNL limit of 0.75 LSB lies between 23 counts (0.73) and 24 counts (0.81), so a code
1.83 LSB wide, one count past the limit, always reads at least 24 counts and fails. A
code 1.76 LSB wide reads 23 counts with a probability of 0.625, depending on where its
edges fall between samples, and then passes. This is a property of the method at
6800 samples, and the test that shows it stays in as a listed miss (see Tests). The
converter datasheet prints the exact transition-level DNL beside the histogram's.

### Degenerate data

When no sample falls in codes 1 to 254, or code 0 or code 255 never occurs, an inner
code is clipped by the ramp and its width is unknown. The histogram then gives
dnl_max_lsb = inl_max_lsb = 255 and linear_pass = 0 instead of raising, so a fault
that kills the converter fails the rows rather than voiding the run. A code list that
is empty, has other than 6800 entries or holds something other than a code from 0 to
255 raises an error.

## Running it

```
python -m spangen.linearity.histogram DESCRIPTION
python -m spangen.linearity.carry DESCRIPTION TRANSITIONS
```

The first command runs the loop of one converter description on the ramp and prints
`name = value` lines (the figures above, n0, n255 and lsb_avg). The second prints
carry_error_lsb and carry_worst_code. When an input is missing, empty, short or garbled,
each command prints the reason on standard error, prints failing figures
(dnl_max_lsb = inl_max_lsb = 255 and linear_pass = 0, or carry_error_lsb = 255) and
exits with status 2.

From Python, `histogram.measure(codes)` takes the 6800 codes of any converter and
`histogram.convert(currents)` runs the loop of a batch of converters on the ramp.

## Converter description

The linearity bench writes one description a mismatch sample. It is a text file of
`name = value` lines, and `#` starts a comment. Every name below must appear exactly
once, and an unknown, repeated, missing or non-finite value is an error. Currents are
in amperes. Comparators are numbered 1 to 8 by their bit, D1 being the MSB.

| Name | Unit | Meaning | Ideal |
|---|---|---|---|
| format | | format of the file | 1 |
| keep_alive | A | keep-alive current into the input diode | I_ref/64 |
| copy1_k, k = 1 to 4 and r | ratio | current of stage-1 copy k (r at the residue node) over the input diode current | 1 |
| return1_k, k = 1 to 4 and r | A | keep-alive current returned at copy node k | keep_alive |
| weight1_k_m | A | weight of bit m in the bank of comparator k (m = 1 to k), or of the residue node (k = r, m = 1 to 4) | I_ref/2^m |
| residue_gain | ratio | current into the residue diode over the clipped residue at the residue node | 1 |
| conversion | ratio | current of the stage-2 NMOS diode over I_ref/16, which sets the stage-2 full scale | 1 |
| copy2_j, j = 5 to 8 | ratio | current of stage-2 copy j over the residue diode current | 1 |
| weight2_j_m | A | weight of bit m in the bank of comparator j (m = 5 to j) | I_ref/2^m |
| offset_b, b = 1 to 8 | A | input-referred offset of comparator b at its node, positive when it trips late | 0 |
| fit_b, b = 1 to 8 | code | upper code of the transition at which offset_b was fitted | see Carry comparison |

The loop holds the input and compares each stage-1 copy, less its keep-alive return,
with the weights that the earlier bits select plus the comparator's own weight and
offset. The residue is the residue copy less its return and the selected residue
weights. Like the circuit, the loop clips it at 0 (the residue diode cannot sink) and
at conversion x I_ref/16, then multiplies it by residue_gain, and stage 2 decides the
low nibble in the same way from copies of it. The stage-2 weights are measured after
the conversion mirror, so a conversion mirror drawn 1:8 shows in both conversion and
every weight2 value.

## Carry comparison

The loop is only as good as its measurements, so the linearity bench also converts a
few transitions at transistor level and compares them with the loop's. A transition
n-1/n is the least input current at which the code reaches n or more on a rising
sweep, the same definition that `loop.transitions` uses. The compared transitions are
14/15, 15/16, 16/17, 126/127, 127/128 and 128/129. Stage 2 decides all of them except
15/16 (comparator 4) and 127/128 (comparator 1), so they exercise the residue path.

An offset fitted at a compared transition would agree there by construction. Every
offset except comparator 1's must therefore be fitted elsewhere. Comparator 1 decides
only 127/128, so it is fitted there, that row is printed as fitted and left out of
carry_error_lsb, and 126/127 and 128/129 test the major carry. The bench fits at these
transitions (`carry.FITS`):

| Comparator | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Transition | 127/128 | 63/64 | 31/32 | 47/48 | 39/40 | 35/36 | 33/34 | 32/33 |

Comparators 3 to 8 then share one sweep from 31 to 48 LSB. `carry.compare` fails when
a fit is at a compared transition other than 127/128 or at a transition that the
comparator does not decide.

The transitions file has the same syntax as the description:

| Name | Unit | Meaning |
|---|---|---|
| format | | 1 |
| transition_n, n = 15, 16, 17, 127, 128 and 129 | A | transistor-level transition n-1/n |

carry_error_lsb is the largest distance, in LSB of I_ref/256, between the loop's and
the transistor's transitions over the five compared rows. A code that the loop never
reaches gives an infinite distance, which is printed as 255.

## Accuracy

Over many converters the histogram and the transitions differ by less than one count.
`make linearity-study` (`python -m spangen.linearity.study --samples 1000 --seed 11`)
draws two sets of 1000 converters from the loop's mismatch model and measures each one
both ways. The nominal set has unit sigmas of 0.25 % (stage 1) and 2.5 % (stage 2), and
the harsh set twice that. The run at commit 6bba35f gave these differences, histogram
minus transitions:

| Figure | Nominal, 99th percentile | Nominal, largest | Harsh, largest |
|---|---|---|---|
| per-code DNL (LSB) | 0.0748 | 0.0752 | 0.0753 |
| per-code INL (LSB) | 0.0735 | 0.0750 | 0.0747 |
| dnl_max_lsb (LSB) | 0.0687 | 0.0748 | 0.0715 |
| inl_max_lsb (LSB) | 0.0623 | 0.0729 | 0.0703 |
| gain_error_pct (%) | 0.0267 | 0.0296 | 0.0290 |
| offset_error_pct (%) | 0.0131 | 0.0145 | 0.0142 |

The two methods gave a different linear_pass for 17 nominal converters (13 passed only
by the histogram, 4 only by the transitions) and for 25 harsh ones. Seven harsh
converters never reach code 255, and both methods flag them as failing. The study
writes its full tables to `build/linearity/study.md`.

![DNL and INL of one drawn converter](linearity_dnl_inl.png)

The plot shows converter 116 of the nominal set of that run, whose transition-level
DNL of 0.758 LSB fails while the histogram reads 0.699 LSB and passes. It was drawn by
`make linearity-plot` at commit 6bba35f.

A second implementation checks the arithmetic. `tests/test_histogram_adctoolbox.py`
feeds the codes of one drawn converter to `compute_inl_from_ramp` of adctoolbox 0.9.1
from PyPI. Its INL is given at the 255 transitions and starts with a 0, so its INL
from the second entry on is compared with spangen's, and its end-point correction
changes nothing because spangen's INL already ends at 0. DNL and INL then agree within
1e-12 LSB, while a doubled, negated or shifted result, or one sample moved to the next
code, fails the comparison. Its sine-wave function assumes a cosine code density and is
not used.

## Tests

The synthetic converters are descriptions in `tests/cases/linearity/`, written by
`tests/cases/linearity/generate.py` from the ideal converter with known changes.

| Case | Change | Histogram | Transitions |
|---|---|---|---|
| ideal | none | DNL 0.054, INL 0.056, gain -0.017 %, offset 0 % | 0, 0, 0 %, 0 % |
| shift_2lsb | every return 2 LSB high | n0 - n255 = 53, offset 0.779 % | offset 0.781 % |
| gain_2pct | every stage-1 copy 2 % high | gain 1.969 %, offset -0.985 % | 1.961 %, -0.980 % |
| wide_183 | every I_ref/2 weight 0.83 LSB high | code 127 reads 24 counts, DNL 0.801, fails | DNL 0.824 |
| wide_176 | every I_ref/2 weight 0.76 LSB high | code 127 reads 23 counts, DNL 0.726, passes | DNL 0.755, fails |
| all_clipped | no copy conducts | DNL = INL = 255, linear_pass 0 | no transition |

The figures are those printed by `python -m pytest -v -s tests/test_histogram.py` at
commit e96f145. In every case the per-code DNL and INL of the two methods agree within
0.1 LSB, and gain and offset within two counts. wide_176 is the listed miss of the
method's resolution, test_code_of_176_lsb_fails_dnl, marked as an expected failure.

`tests/test_description.py` reads the descriptions and checks that a negative and an
over-range residue are clipped as in the circuit, and `tests/test_carry.py` checks the
carry comparison. A residue weight 0.5 LSB low at transistor level, which the
description misses, is caught at 128/129 with carry_error_lsb = 0.5.
