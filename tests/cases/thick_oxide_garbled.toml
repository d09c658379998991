# a description cut off inside a table header, for tests/thick_oxide.rs
[[pixel]
sizing = 
