# Not TOML: a table header is left open.
[[peak]
name = 1
