* {{ name }}, written by bowtreesizer emit
.subckt {{ name }} {{ ports | join(" ") }}
{% for line in lines -%}
{{ line }}
{% endfor -%}
.ends {{ name }}
