.include bench/replica.spice

* replica idle, disabled and discharged
ven en 0 0
vcharge charge 0 0
vlatch latch 0 0
vtrial0 trial0 0 0
vtrial1 trial1 0 0
vtrial2 trial2 0 0
vtrial3 trial3 0 0
vtrial4 trial4 0 0
vtrial5 trial5 0 0
