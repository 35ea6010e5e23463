* {{ cell }}: interdigitated PMOS pair, rendered by belcell from diffpair.spice.j2
.subckt {{ cell }} {{ ports | join(' ') }}
{% for name, drain, gate, source in devices %}
X{{ name }} {{ drain }} {{ gate }} {{ source }} S {{ model }} w={{ w }} l={{ l }}
{% endfor %}
.ends {{ cell }}
