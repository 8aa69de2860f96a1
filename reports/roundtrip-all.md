# Round trip of the shipped ASAP7 Liberty files

Every Liberty file below `$FLOW_HOME/platforms/asap7/lib` was parsed, its tables checked, written to build/roundtrip/ and parsed again, and the two trees were compared node by node. Each file ran in a tclsh of its own, 8 at once.
This file is written by tests/roundtrip_all.tcl (`make roundtrip-all`).

Run: `make roundtrip-all JOBS=8` at commit 96918a2 with uncommitted changes in lib/ or tests/, 2026-12-21 00:30 UTC, on 8 cores, 64 s of wall time.

| Family | Files | Identical | MB read | Groups | Seconds (sum) |
|---|---:|---:|---:|---:|---:|
| INVBUF | 12 | 12 | 3.7 | 9924 | 2.7 |
| SIMPLE | 13 | 13 | 28.7 | 90392 | 24.1 |
| AO | 12 | 12 | 265.0 | 664680 | 155.8 |
| OA | 12 | 12 | 238.4 | 590256 | 148.4 |
| SEQ | 12 | 12 | 18.1 | 68376 | 15.2 |
| DFF (FAKE) | 27 | 27 | 4.2 | 10179 | 2.7 |
| fakeram | 15 | 15 | 0.2 | 990 | 0.4 |
| fakeregfile | 3 | 3 | 0.1 | 273 | 0.2 |
| all | 106 | 106 | 558.3 | 1435070 | 349.6 |

Seconds are the wall time of each file's parse, table check, write (gzip where the name ends in .gz) and second parse, added up.
One name is a symbolic link, read through to its target: asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz (a link to asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz).
