"""Synthetic converter cases"""

import sys
from pathlib import Path

import numpy as np

from spangen.linearity import carry, loop

LSB = loop.LSB
HERE = Path(__file__).parent
HEADER = "written by tests/cases/linearity/generate.py"


def ideal():
    return loop.Currents.ideal()


def replaced(currents, **changes):
    values = {name: np.array(getattr(currents, name), dtype=float) for name in
              ("weights1", "copies1", "returns1", "keep_alive", "weights2", "copies2",
               "offsets", "residue_max", "residue_gain")}
    for name, change in changes.items():
        values[name] = change(values[name])
    return loop.Currents(**values)


def added(index, delta):
    def change(value):
        value[(0, *index)] += delta
        return value
    return change


def scaled(factor):
    return lambda value: value * factor


def widened(extra_lsb):
    # Raise the I_ref/2 weight of every bank, so T128 and every later transition move
    # up by extra_lsb and code 127 alone widens
    def change(value):
        value[0, :, 0] += extra_lsb * LSB
        return value
    return replaced(ideal(), weights1=change)


def converters():
    return {
        "ideal": (ideal(), "ideal converter"),
        "shift_2lsb": (replaced(ideal(), returns1=lambda value: value + 2 * LSB),
                       "every copy node returns 2 LSB more, so every transition moves up 2 LSB"),
        "gain_2pct": (replaced(ideal(), copies1=scaled(1.02), returns1=scaled(1.02)),
                      "every stage-1 copy is 2 % high and returns its keep-alive, so "
                      "T(n) = n/1.02 LSB"),
        "wide_183": (widened(0.83), "every I_ref/2 weight is 0.83 LSB high, so code 127 is "
                     "1.83 LSB wide and every later code 1 LSB"),
        "wide_176": (widened(0.76), "every I_ref/2 weight is 0.76 LSB high, so code 127 is "
                     "1.76 LSB wide and every later code 1 LSB"),
        "all_clipped": (replaced(ideal(), copies1=scaled(0.0)),
                        "no copy conducts, so every sample reads code 0"),
        "negative_residue": (replaced(ideal(), weights1=added((4, 0), LSB),
                                      offsets=added((7,), -1.25 * LSB)),
                             "the residue's MSB weight reads 1 LSB high and comparator 8 "
                             "trips 1.25 LSB early"),
        "over_range": (replaced(ideal(), residue_max=scaled(0.5)),
                       "the conversion mirror gives half the stage-2 full scale"),
    }


def transistor_transitions(currents, path, title):
    found = loop.transitions(currents)[0]
    lines = [f"# {title}", f"# {HEADER}", f"format = {loop.FORMAT}"]
    lines += [f"transition_{code} = {found[code - 1]:.12g}" for code in carry.COMPARED]
    path.write_text("\n".join(lines) + "\n")


def main():
    # Converter descriptions
    for name, (currents, title) in converters().items():
        loop.write(currents, carry.FITS, HERE / f"{name}.txt", title=f"{title}\n# {HEADER}")

    # Broken descriptions
    text = (HERE / "ideal.txt").read_text().splitlines()
    (HERE / "empty.txt").write_text("")
    (HERE / "short.txt").write_text("\n".join(text[:20]) + "\n")
    garbled = [line + "x" if line.startswith("copy2_5") else line for line in text]
    (HERE / "garbled.txt").write_text("\n".join(garbled) + "\n")
    fitted = [line.replace("= 48", "= 16") if line.startswith("fit_4") else line
              for line in text]
    (HERE / "fit_compared.txt").write_text("\n".join(fitted) + "\n")

    # Transistor-level transitions: the ideal converter, and one whose residue MSB
    # weight loses half an LSB near zero residue, which its description misses
    transistor_transitions(ideal(), HERE / "carry_ideal.txt", "transitions of the ideal converter")
    lossy = replaced(ideal(), weights1=added((4, 0), -0.5 * LSB))
    transistor_transitions(lossy, HERE / "carry_residue_loss.txt",
                           "transitions of the ideal converter whose residue MSB weight "
                           "is 0.5 LSB low")
    return 0


if __name__ == "__main__":
    sys.exit(main())
