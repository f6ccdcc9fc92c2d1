# Test cases

| files | made by | run |
|---|---|---|
| `curves_<corner>.json` | `make curves-cases` (benches/calcurves.py), no mismatch, the driver bench's load | named in each file's notes |
| `curves_lsb_<plus\|minus>_<corner>.json` | the driver bench's LSB resistor condition (Blocks of the data path, sst_trim, Trim on transistors), seed `mc1`, LSB sub-leg resistors 2 % high (plus) or low (minus) | tt from `python3 benches/driver.py --corner tt` at commit 81e7465; ss_hot and ff_cold from `make driver-lsb CORNER=<corner>` (`python3 benches/driver.py --corner <corner> --lsb-only --cases tests/cases`) at commit c16b0fc; by hand on 2026-12-23, schematic |
| `standins.sp` | by hand | |
| `runcost/` | the command.log and command.log.cmd of eight bench runs (two of them planted faults' reruns), cut to a few lines each with the CPU figure kept; the files' times are set by the test | the CI of commit 58458e3 |
