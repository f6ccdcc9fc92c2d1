# Test cases

| files | made by | run |
|---|---|---|
| `curves_<corner>.json` | `make curves-cases` (benches/calcurves.py), no mismatch, the driver bench's load | named in each file's notes |
| `curves_lsb_<plus\|minus>_<corner>.json` | the driver bench's LSB resistor condition (Blocks of the data path, sst_trim, Trim on transistors), seed `mc1`, LSB sub-leg resistors 2 % high (plus) or low (minus) | tt from `python3 benches/driver.py --corner tt` at commit 81e7465; ss_hot and ff_cold from `python3 benches/driver.py --corner <corner> --lsb-only`, the command of `make driver-lsb` (ss_hot with the condition's code of commit 27088cb, ff_cold at commit 7e39bd7); by hand on 2026-12-23, schematic |
| `standins.sp` | by hand | |
