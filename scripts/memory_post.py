# ----------------------------------------------------------------------------
# memory_post.py    sample memory figures of the memory bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import convert_post  # noqa: E402
from convert_post import FULL_SCALE  # noqa: E402

SAMPLES = ("first", "neg_static", "pos_alternate", "pos_static", "neg_alternate",
           "later", "later_static")
NAMES = tuple(f"{sample}_r{rng}_v" for rng in (0, 1) for sample in SAMPLES)


def percent(volts):
    return volts / FULL_SCALE * 100


def figures(values):
    result = {}
    worst = {"alternating": 0.0, "from_rest": 0.0, "after_ready": 0.0}
    for rng in (0, 1):
        sample = {name: values[f"{name}_r{rng}_v"] for name in SAMPLES}

        # a full-scale sample after its opposite, against the third of a run
        alternating = max(abs(sample["pos_alternate"] - sample["pos_static"]),
                          abs(sample["neg_alternate"] - sample["neg_static"]))

        # the first full-scale sample after 24 cycles of rest, against the
        # third of its run
        from_rest = sample["later"] - sample["later_static"]

        # the first full-scale sample after READY, against the same sample
        # 32 cycles later
        after_ready = sample["first"] - sample["later"]

        result[f"alternating_r{rng}_pct"] = percent(alternating)
        result[f"from_rest_r{rng}_pct"] = percent(from_rest)
        result[f"after_ready_r{rng}_pct"] = percent(after_ready)
        worst["alternating"] = max(worst["alternating"], percent(alternating))
        worst["from_rest"] = max(worst["from_rest"], abs(percent(from_rest)))
        worst["after_ready"] = max(worst["after_ready"], abs(percent(after_ready)))

    result["alternating_error_pct"] = worst["alternating"]
    result["from_rest_error_pct"] = worst["from_rest"]
    result["after_ready_error_pct"] = worst["after_ready"]
    return result


if __name__ == "__main__":
    convert_post.main(NAMES, figures)
