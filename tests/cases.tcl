# Measurement cases: deck, then each figure with its exact answer and tolerance, or 'fails'
set known {
    keyed_step.sp       {resp_kvw 50 0.05}
    keyed_swapped.sp    {resp_kvw -50 0.05}
    keyed_garbled.sp    fails
}
