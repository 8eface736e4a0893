# ctle_code, attempt 3

- What changed from attempt 2 (floating switches): the zero raised to keep code 7 at ss_cold a
  compression, in two ways: Cu 34 fF with Rs 2150 ohm (zero 12 % higher), and Cu 29.5 fF with Rs 2470 ohm
  (zero 12 % higher, ceiling 15 % higher).
- Figures, ss_cold only (`benches/unaroll.py blocks --parts ctle,summer,slicer,rx,model --corner ss_cold`
  from copies of the tree in build/dev/tree_a4 and tree_a5, run folders build/dev/a4-blocks-ss_cold and
  a5-blocks-ss_cold): the compression part failed in both, 1 row of 720 at 1.311 and 3 rows at 1.333.
- Why it failed: the clipped precursor scales with the over-equalisation, and neither move took enough
  of it away; a higher ceiling adds to it.
