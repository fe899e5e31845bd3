comparator input noise of the integrating first stage, an estimate from .noise
.include bench/comparator_noise.inc
.end
