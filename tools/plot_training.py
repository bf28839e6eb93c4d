#!/usr/bin/env python3
# ===========================================================================
# plot_training.py         Training trace of the logic on the model
# ===========================================================================

import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from homshift import logic_words as words  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="codes against words while the logic trains")
    parser.add_argument("blocks", help="blocks.json written by a model or lane bench run")
    parser.add_argument("--title", required=True, help="which run made the block figures")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default=str(ROOT / "doc" / "training_trace.png"))
    options = parser.parse_args()

    with tempfile.TemporaryDirectory() as folder:
        result = logic.train(Path(options.blocks).resolve(), Path(folder), options.seed)
    final = [result["training_words"], result["code_upper"], result["code_lower"]]
    trace = np.array(result["trace"] + [final, [final[0] + 20] + final[1:]])

    figure, axis = plt.subplots(figsize=(5.6, 3.2))
    for column, name in ((1, "upper"), (2, "lower")):
        axis.step(trace[:, 0] * words.WORD_NS * 1e-3, trace[:, column], where="post",
                  label=f"{name} code")
        axis.axhline(result[f"centre_{name}"], color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("time from reset release (us)")
    axis.set_ylabel("code")
    axis.legend(loc="center right", fontsize=8)
    axis.set_title(options.title, fontsize=8)
    figure.text(0.01, 0.01, f"done {int(result['done'])} after {result['training_us']:.1f} us, "
                f"codes {result['code_upper']} and {result['code_lower']}; dotted: the model's "
                "sub-eye centres", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(options.out, dpi=100)


if __name__ == "__main__":
    main()
