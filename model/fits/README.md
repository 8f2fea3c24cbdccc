# Fitted model records

Each file here is the Fit of one corner, written by the model bench and copied by `make fits` or `make fit-crossing` (generated files, do not edit). `make pump-codes` chooses the pump codes per N from them. The trim, spur and tracking benches read them, and the model bench fails its record rows when a fresh fit at the corner differs from them. See the model fit notes for what each field holds and how it is measured.
