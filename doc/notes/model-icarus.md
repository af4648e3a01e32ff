# Icarus Verilog 13 and the model

The model and its testbenches met four limits of Icarus Verilog 13 with
`-g2012`, each of which compiles or runs wrongly rather than failing
cleanly:

- A `case` on a string variable compares bit vectors of different widths
  and fails at run time with '%cmp/u operand width mismatch'. The parameter
  names are looked up with `==` in a loop instead.
- `string.getc()` is not a method here. Indexing the string (`text[i]`)
  works.
- A queue (`real samples[$]`) passed to a function crashes vvp with a
  segmentation fault, and `ref` ports are not supported. The tone sums are
  accumulated sample by sample in a task instead (bench/tones.svh).
- `inside` is not supported. The positive and non-negative names are
  bit masks.

`$fatal` ends vvp with exit status 1, while `$error` followed by
`$finish` exits 0, so every check in the testbenches ends in `$fatal`.
