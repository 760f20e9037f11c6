# a block of two sheets for the build tests
[core]
l = 7.0
