# Figures not yet met

One list; CI prints it. No release while it holds a row.

| figure | stated | measured | where | what it needs |
|---|---|---|---|---|
| Liberty of the starved stages against extraction with R | the Liberty's delays are those of the extracted cell | a ring of 8 bare `dco_x1` + `nand2_x1`: 949 MHz on C-only netlists (what the Liberty is made from), 742 MHz with R and C (tt); the routed block's ring 502 MHz extracted against 779 MHz from OpenSTA on the Liberty (tt, coarse 0) | `reports/block.md` | characterise on netlists with R (Magic `extresist`), at least for the starved stages, and compare the ring again |
