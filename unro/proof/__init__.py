"""Proof that the checks see: damaged copies of every class, and the one list of figures not yet met.
In: built cells and views. Out: reports/mutations.md, the release gate."""
