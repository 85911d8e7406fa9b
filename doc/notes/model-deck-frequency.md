# Model bench and the four-phase deck's parameter line

The clean-clone CI run of commit a361291 gave no value for `model_agreement`, `model_probe` and `model_band`: the `model` bench failed with "the four-phase deck no longer sets fin on its own line". The bench moves the `quad` deck to each of its frequencies by rewriting its `.param fin=2e9` line, and looked for that line whole. The output load range (commit 05af75d) had added `load_scale=1` to the same line, so the match failed at every frequency.

The bench now rewrites `fin=2e9` where it starts a `.param` line, whatever follows it, and fails unless it finds exactly one. `tests/test_model.py` runs that rewrite on the committed `quad` deck.
