# a sign-off configuration cut off in a table header
include = "signoff/rld_integrator.limits.toml"
[[corner
name = "tt"
