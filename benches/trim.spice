* Held trim codes, written by scripts/trim.py from a search at tt, 27 C
* Run `build/venv/bin/python scripts/trim.py --write` again after any change to the slices, the
* summing amplifier or the bias. Every bench holds these codes.
.param trim16=8 trim5=9 trim2=9 trim1=8 trimp=6
