ngspice start file rewritten under a running deck
=================================================

In a CI run the divider bench stopped at ss: one of its count decks found no model for
pmos_lvt ("Unknown model type bsimcmg_va"). The bench runs two decks side by side in one run
folder, and each run wrote the folder's .spiceinit anew. The second write truncated the file
while the first ngspice was reading it, so that run started without the osdi line and without
the kit's compiled models.

benches/spice.py now writes the start file only when its text differs, and then to a
temporary file that replaces the old one whole, so a reader sees either file complete.
