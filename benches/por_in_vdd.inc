* por_in_b from the vdd source
* A copy of src through 10 ohm stands in for perrail_reset's output, which is
* high while vdd is up.
epor porsrc 0 src 0 1
rpor porsrc por_in_b 10
