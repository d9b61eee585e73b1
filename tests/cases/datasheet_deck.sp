Deck parameters for the datasheet's parameter reader
* tramp and tbig are plain numbers with a suffix, tneg a signed exponent,
* tper an expression, which the reader refuses.
.param tramp = 5u
.param tbig  = 2meg
.param tneg  = -3.3e-2m
.param tper  = {100n + 300n*(1 - speed)}
.end
